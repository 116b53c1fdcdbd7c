# ----------------------------------------------------------------------------
# Makefile      Set-up, layout builds and tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
KIT    ?= sky130
KITS   := sky130 sg13g2
BUILD  ?= build

# own split: make split WF=3 NF=20 [KIT= L= ISLANDS= GATE_ENDS= DUMMIES= RING= DOGBONE= NAME=]
SPLIT_VARIABLES := KIT WF NF L ISLANDS GATE_ENDS DUMMIES RING DOGBONE NAME BUILD

# ----------------------------------------------------------------------------
# Variables as given
# ----------------------------------------------------------------------------

# Values are taken as written and never expanded by make. Make exports
# command-line variables, and expands them to do so, so they are kept out of
# the environment; each reaches a recipe as one quoted word through its own
# exported copy.
override PYTHON := $(value PYTHON)
override KIT    := $(value KIT)
override BUILD  := $(value BUILD)
override DATE   := $(value DATE)
unexport PYTHON KIT BUILD DATE $(SPLIT_VARIABLES)
export MAKE_PYTHON := $(PYTHON)
export MAKE_BUILD  := $(BUILD)
export MAKE_DATE   := $(DATE)

ifneq ($(words $(KIT)) $(filter $(KITS),$(KIT)),1 $(KIT))
  $(error KIT = '$(KIT)' must be one of: $(KITS))
endif
ifneq ($(words $(BUILD)),1)
  $(error BUILD = '$(BUILD)' must be one folder name without spaces)
endif

.PHONY: study sweep all schematics install test check-layout split attempts plots clean

# ----------------------------------------------------------------------------
# Study and builds
# ----------------------------------------------------------------------------

# default: the study on the default kit, whole sign-off run, then its table
study: sweep
	signoff run signoff/mos_$(KIT).toml --out "$$MAKE_BUILD/signoff/mos_$(KIT)"
	"$$MAKE_PYTHON" -m shrubcell.study.report --kit $(KIT) --run "$$MAKE_BUILD/signoff/mos_$(KIT)"

sweep: install
	"$$MAKE_PYTHON" -m shrubcell.build --kit $(KIT) --out "$$MAKE_BUILD"

# every kit built so far, and the amplifier's schematics
all: install
	@set -e; for kit in $(KITS); do "$$MAKE_PYTHON" -m shrubcell.build --kit $$kit --out "$$MAKE_BUILD"; done
	"$$MAKE_PYTHON" -m shrubcell.schematics --kit sky130 --out "$$MAKE_BUILD"

# xschem netlists of the amplifier cells, drawn on SKY130 only
schematics:
	"$$MAKE_PYTHON" -m shrubcell.schematics --kit sky130 --out "$$MAKE_BUILD"

# Install once per build folder, so that parallel splits do not reinstall at
# once, and again where another clone has installed its own tree since.
PIP_INSTALL = "$$MAKE_PYTHON" -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e .
THIS_TREE   = "$$MAKE_PYTHON" -I -c "import pathlib, shrubcell; \
              raise SystemExit(pathlib.Path(shrubcell.__file__).resolve().parents[1] != pathlib.Path.cwd().resolve())"

install: $(BUILD)/.installed
	@$(THIS_TREE) 2>/dev/null || $(PIP_INSTALL)

$(BUILD)/.installed: pyproject.toml
	$(PIP_INSTALL)
	@mkdir -p "$$MAKE_BUILD" && touch "$$MAKE_BUILD/.installed"

# pytest exit 5 (no tests collected) fails too
test: install
	@"$$MAKE_PYTHON" -m pytest -q; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$rc

# Own layout checks (guard rings, dummies, centroid error) of the matched
# structures of both kits in the build folder. No install first: the target
# runs in copies of the project, where a reinstall would re-point the
# editable install.
check-layout:
	"$$MAKE_PYTHON" -m shrubcell.checks --build "$$MAKE_BUILD"

# ----------------------------------------------------------------------------
# Own split
# ----------------------------------------------------------------------------

# One split through DRC, LVS, extraction and the study benches, outside CI;
# every split variable reaches the command as one NAME=VALUE word
$(foreach variable,$(SPLIT_VARIABLES),$(eval split: export SPLIT_$(variable) := $$(value $(variable))))

split: install
	@"$$MAKE_PYTHON" -m shrubcell.split "KIT=$$SPLIT_KIT" "WF=$$SPLIT_WF" "NF=$$SPLIT_NF" \
	    "L=$$SPLIT_L" "ISLANDS=$$SPLIT_ISLANDS" "GATE_ENDS=$$SPLIT_GATE_ENDS" \
	    "DUMMIES=$$SPLIT_DUMMIES" "RING=$$SPLIT_RING" "DOGBONE=$$SPLIT_DOGBONE" \
	    "NAME=$$SPLIT_NAME" "BUILD=$$SPLIT_BUILD"

# ----------------------------------------------------------------------------
# Outside CI
# ----------------------------------------------------------------------------

# od8 and od16 attempts of one kit; the DRC run fails by design
ATTEMPT_CHECKS_sky130 = drc,lvs
ATTEMPT_CHECKS_sg13g2 = drc,lvs,pex
attempts: install
	"$$MAKE_PYTHON" benches/$(KIT)/od_models.py
	"$$MAKE_PYTHON" benches/$(KIT)/od_attempts.py
	signoff run "$$MAKE_BUILD/attempts/$(KIT)/attempts.toml" --only $(ATTEMPT_CHECKS_$(KIT))

# Study figures and plots for the datasheet, from a committed tree after make
# study. The plotting package is looked for first, so that a failed run leaves
# the committed figures as they were.
plots:
	$(if $(DATE),,$(error make plots needs DATE, the date of the signoff run))
	@"$$MAKE_PYTHON" -c "import matplotlib" 2>/dev/null || { echo "make plots: matplotlib \
	cannot be imported by $$MAKE_PYTHON; run make install first. Nothing was written." >&2; exit 1; }
	"$$MAKE_PYTHON" -m shrubcell.study.report --kit $(KIT) --run "$$MAKE_BUILD/signoff/mos_$(KIT)" \
	    --csv doc/study/figures_$(KIT).csv --date "$$MAKE_DATE"
	"$$MAKE_PYTHON" doc/study/plots.py doc/study/figures_$(KIT).csv

clean:
	rm -rf "$$MAKE_BUILD"
