# SAWDEX build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup pattern test pytest signoff crossings lane line plots clean

all: pattern

# install the Python packages that the benches and tests import
setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy pytest

# regenerate the lane pattern beside its script
pattern:
	python3 tests/cases/make_pattern.py

# run the lane at typical and print its errors and eyes
lane: setup
	signoff sim signoff/sawdex.toml lane --corner tt

# check the bench line's loss and match
line:
	cd benches && ngspice -b line_ac.sp | grep -E "_db "

pytest: setup
	python3 -m pytest -q

# run every sign-off configuration whole, and fail unless each verdict is PASS or OPEN
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log || true; \
	  verdict=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; exit 1;; esac; \
	done

test: pytest signoff

# run the block benches and the lane at the crossings of the ranges, outside CI
crossings: setup
	signoff sim benches/crossings.toml tx rxamp coupling slicer port lane --samples 0

# redraw the datasheet plots from fresh lane and port runs at tt
plots: setup
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/sawdex.toml lane --corner tt
	signoff sim signoff/sawdex.toml port --corner tt
	python3 doc/plots.py

clean:
	rm -rf build
