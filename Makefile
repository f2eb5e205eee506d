# ============================================================================
# Makefile   Build, simulate and sign off the flaxsig modulator
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
TYPICAL := tt_1p20V_27C

.PHONY: all setup test pytest signoff clean

# Main job: the whole modulator at the typical corner
all: setup
	$(SIGNOFF) sim signoff/sdm.toml modulator spectrum --corner $(TYPICAL)

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests of the measurement code, then every configuration whole
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

clean:
	rm -rf build
