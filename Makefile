# ----------------------------------------------------------------------------
# Makefile      Set-up, layout builds and tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
KIT    ?= sky130
KITS   := sky130
BUILD  ?= build

.PHONY: sweep all install test attempts clean

# default: sweep of the default kit
sweep: install
	$(PYTHON) -m shrubcell.build --kit $(KIT) --out $(BUILD)

# every kit built so far
all: install
	@set -e; for kit in $(KITS); do $(PYTHON) -m shrubcell.build --kit $$kit --out $(BUILD); done

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -e .

# pytest exit 5 (no tests collected) fails too
test: install
	@$(PYTHON) -m pytest -q; rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "make test: pytest collected no tests" >&2; fi; \
	exit $$rc

# od8 and od16 attempts, outside CI; the DRC run fails by design
attempts: install
	$(PYTHON) benches/sky130/od_models.py
	$(PYTHON) benches/sky130/od_attempts.py
	signoff run $(BUILD)/attempts/attempts.toml --only drc,lvs

clean:
	rm -rf $(BUILD)
