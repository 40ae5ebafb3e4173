# SAWDEX build and test

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup pattern layout rules test pytest signoff crossings placement lane line model model-parameters model-long model-known-answer plots clean

all: pattern layout

# install the Python packages that the benches, the layout and the tests import
setup:
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest klayout

# regenerate the lane pattern beside its script
pattern:
	python3 tests/cases/make_pattern.py

# run the lane at typical and print its errors and eyes
lane: layout
	signoff sim signoff/sawdex.toml lane --corner tt

# fit the lane model at typical and compare it with the transistor lane
model: layout
	signoff sim signoff/sawdex.toml model --corner tt -j 2

# keep the typical fit beside the model, for the logic testbench around it
model-parameters: layout
	signoff sim signoff/sawdex.toml model_fit --corner tt -j 2
	{ echo "# Copied by make model-parameters from the model_fit bench's run at tt"; \
	  cat build/signoff/sawdex.sim.model_fit/spec/model_fit/tt/model_parameters.txt; } > model/parameters_tt.txt

# fit the model at every corner, take the offset sigmas from mismatch runs at typical, and run
# 8b/10b-coded PRBS15 records through the model with its threshold swept both ways, outside CI
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold
model-long: layout
	signoff sim signoff/sawdex.toml model_fit --corner $(MODEL_CORNERS) -j 2
	signoff sim signoff/sawdex.toml slicer --corner tt --samples 30 -j 2
	signoff sim signoff/sawdex.toml rxamp --corner tt --samples 30 -j 2
	python3 benches/model_long.py $(MODEL_CORNERS)

# run the lane at tt without mismatch and in mismatch samples 5 and 6 with the slicers' inner nodes saved,
# then the model at tt given each run's offsets against the nominal run, outside CI
model-known-answer: layout
	signoff sim signoff/sawdex.toml model_fit --corner tt -j 2
	signoff sim benches/known_answer.toml lane_probe --corner tt --samples 0 -j 2 --out build/signoff/known_answer_nominal
	signoff sim benches/known_answer.toml lane_probe --corner tt --samples 6 -j 2 --out build/signoff/known_answer
	python3 benches/model_known_answer.py compare --samples 5,6

# check the bench line's loss and match
line:
	cd benches && ngspice -b line_ac.sp | grep -E "_db "

# draw txcore from the kit's PCells, one PCell load at a time in its own temporary folder
layout: setup
	mkdir -p build/gds build/tmp
	TMPDIR=$(CURDIR)/build/tmp python3 layout/txcore.py build/gds/txcore.gds

# measure LU.b and the wide-metal spacing on txcore with the project's own script
rules: layout
	python3 python/sawdex/rules.py build/gds/txcore.gds txcore

pytest: setup
	python3 -m pytest -q

# run every sign-off configuration whole, and fail unless each verdict is PASS or OPEN
signoff: layout
	@mkdir -p build
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$name.signoff.log || true; \
	  verdict=$$(tail -n 1 build/$$name.signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$verdict"; failed=1;; esac; \
	done; exit $$failed

test: pytest rules signoff

# run the block benches and the lane at the crossings of the ranges, outside CI
crossings: layout
	signoff sim benches/crossings.toml tx driver rxamp coupling bias slicer port lane --samples 0

# run the lane with the clocks 10 ps either side of the placement rule at every corner, outside CI
placement: layout
	signoff sim benches/placement.toml lane_early lane_late --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2

# redraw the datasheet plots from fresh lane runs at tt and ss_hot, and port and model runs at tt
plots: layout
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	signoff sim signoff/sawdex.toml lane --corner tt,ss_hot --samples 0
	signoff sim signoff/sawdex.toml port --corner tt --samples 0
	signoff sim signoff/sawdex.toml model --corner tt
	python3 doc/plots.py tt ss_hot
	python3 layout/picture.py build/gds/txcore.gds doc/txcore_layout.png

clean:
	rm -rf build
