# SAWDEX build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup pattern test pytest signoff coil crossings lane line plots clean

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

# run the coil bench in plain ngspice at 0, 27 and 100 C
# This stands in for the coil rows at the corners, which signoff refuses because the
# passive coil bench has no supply to take the corner's vdd. The coil has no process
# corner, so temperature alone spans the four corners.
coil:
	@mkdir -p build/coil
	@for temp in 0 27 100; do \
	  { echo "* Coil bench at $$temp C"; echo ".temp $$temp"; echo ".include $(CURDIR)/cells/transformer.sp"; \
	    tail -n +2 benches/coil.sp; } > build/coil/coil_$$temp.sp; \
	  echo "coil at $$temp C"; \
	  (cd build/coil && ngspice -b coil_$$temp.sp) | grep -E "^(q_5ghz|xm_1ghz_ohm|srf_ghz) " \
	    | awk '{ print } $$1 == "xm_1ghz_ohm" { xm = $$3 } $$1 == "srf_ghz" { srf = $$3 } \
	      END { if (xm == "" || srf == "" || xm < 50 || srf < 6) { print "coil: Im(Z21) at 1 GHz must be at least 50 ohm and the self-resonance above 6 GHz"; exit 1 } }' \
	    || exit 1; \
	done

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

test: pytest coil signoff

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
