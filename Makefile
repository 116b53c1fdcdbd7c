# ----------------------------------------------------------------------------
# Makefile      Set-up, layout builds and tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
KIT    ?= sky130
KITS   := sky130 sg13g2
BUILD  ?= build

# own split: make split WF=3 NF=20 [KIT= L= ISLANDS= GATE_ENDS= DUMMIES= RING=no DOGBONE=yes NAME=]
SPLIT_ARGS = --wf $(WF) --nf $(NF) $(if $(L),--l $(L)) $(if $(ISLANDS),--islands $(ISLANDS)) \
             $(if $(GATE_ENDS),--gate-ends $(GATE_ENDS)) $(if $(DUMMIES),--dummies $(DUMMIES)) \
             $(if $(filter no,$(RING)),--no-ring) $(if $(filter yes,$(DOGBONE)),--dogbone) \
             $(if $(NAME),--name $(NAME))

.PHONY: study sweep all install test split attempts plots clean

# default: the study on the default kit, whole sign-off run, then its table
study: sweep
	signoff run signoff/mos_$(KIT).toml
	$(PYTHON) -m shrubcell.study.report --kit $(KIT) --run $(BUILD)/signoff/mos_$(KIT)

sweep: install
	$(PYTHON) -m shrubcell.build --kit $(KIT) --out $(BUILD)

# every kit built so far
all: install
	@set -e; for kit in $(KITS); do $(PYTHON) -m shrubcell.build --kit $$kit --out $(BUILD); done

# Install once per build folder, so that parallel splits do not reinstall at
# once, and again where another clone has installed its own tree since.
PIP_INSTALL = $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e .
THIS_TREE   = $(PYTHON) -I -c "import pathlib, shrubcell; \
              raise SystemExit(pathlib.Path(shrubcell.__file__).resolve().parents[1] != pathlib.Path.cwd().resolve())"

install: $(BUILD)/.installed
	@$(THIS_TREE) 2>/dev/null || $(PIP_INSTALL)

$(BUILD)/.installed: pyproject.toml
	$(PIP_INSTALL)
	@mkdir -p $(BUILD) && touch $@

# pytest exit 5 (no tests collected) fails too
test: install
	@$(PYTHON) -m pytest -q; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$rc

# one split through DRC, LVS and extraction, outside CI; the verdict is PARTIAL
split: install
	$(if $(and $(WF),$(NF)),,$(error make split needs WF and NF, as in make split WF=3 NF=20))
	@set -e; \
	out=$$($(PYTHON) -m shrubcell.build --kit $(KIT) --out $(BUILD) $(SPLIT_ARGS)); \
	echo "$$out"; \
	config=$$(echo "$$out" | sed -n 's/^configuration //p'); \
	signoff run $$config --only drc,lvs,pex; \
	signoff extract $$config

# od8 and od16 attempts of one kit, outside CI; the DRC run fails by design
ATTEMPT_CHECKS_sky130 = drc,lvs
ATTEMPT_CHECKS_sg13g2 = drc,lvs,pex
attempts: install
	$(PYTHON) benches/$(KIT)/od_models.py
	$(PYTHON) benches/$(KIT)/od_attempts.py
	signoff run $(BUILD)/attempts/$(KIT)/attempts.toml --only $(ATTEMPT_CHECKS_$(KIT))

# study figures and plots for the datasheet, from a committed tree after make study
plots:
	$(if $(DATE),,$(error make plots needs DATE, the date of the signoff run))
	$(PYTHON) -m shrubcell.study.report --kit $(KIT) --run $(BUILD)/signoff/mos_$(KIT) \
	    --csv doc/study/figures_$(KIT).csv --date $(DATE)
	$(PYTHON) doc/study/plots.py doc/study/figures_$(KIT).csv

clean:
	rm -rf $(BUILD)
