# SAWDEX build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all pattern test pytest signoff lane line clean

all: pattern

# regenerate the lane pattern beside its script
pattern:
	python3 tests/cases/make_pattern.py

# run the lane at typical and print its errors and eyes
lane:
	signoff sim signoff/sawdex.toml lane --corner tt

# check the bench line's loss and match
line:
	cd benches && ngspice -b line_ac.sp | grep -E "_db "

pytest:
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

clean:
	rm -rf build
