# =============================================================================
# Makefile  BAMIR readout builds, benches and checks
# =============================================================================
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot

.PHONY: all setup gmid readout check test signoff mixer-linearity block-gains \
        tolerance cmfb-weak clean

all: gmid

# ---------------------------------------------------------------- set-up
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install -q -r requirements.txt
	touch $(PYTHON)

setup: $(PYTHON)

# ---------------------------------------------------------------- tables
gmid: $(PYTHON)
	$(PYTHON) -m bamir.gmid build/gmid

# ---------------------------------------------------------------- main job
readout: $(PYTHON)
	signoff sim signoff/bamir.toml readout --corner tt --samples 0

# ---------------------------------------------------------------- tests
test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# ---------------------------------------------------------------- recorded runs
mixer-linearity:
	@for corner in $(CORNERS); do \
	  signoff sim signoff/bamir.toml mixer_lin --corner $$corner --samples 0 || exit 1; \
	done

block-gains:
	@for corner in $(CORNERS); do \
	  signoff sim signoff/bamir.toml gains --corner $$corner || exit 1; \
	done

# Readout at two simulator tolerances, to choose the one the error rows need.
tolerance:
	BAMIR_RELTOL=1e-4 signoff sim signoff/bamir.toml readout --corner tt --samples 0
	BAMIR_RELTOL=1e-5 signoff sim signoff/bamir.toml readout --corner tt --samples 0

# The CMFB loop with its compensation weakened, in a copy of the tree.
cmfb-weak:
	rm -rf build/cmfb_weak && mkdir -p build/cmfb_weak
	git ls-files | tar -cf - -T - | tar -xf - -C build/cmfb_weak
	cd build/cmfb_weak && patch -p1 < tests/cases/ota_cmfb_weak.patch
	@# The weakened loop is expected to miss its rows, so the exit status is printed only.
	-cd build/cmfb_weak && signoff sim signoff/bamir.toml ota --corner tt

clean:
	rm -rf build
