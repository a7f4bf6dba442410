# currentpreamp
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/preamp.toml
JOBS ?= $(shell nproc)

.PHONY: all test unit signoff layout layout-picture channel overload stimulus pad-cap plots clean

all: test

# the README's test command: the project's own tests, then the whole sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff: layout
	$(SIGNOFF) run signoff/tia_core.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# the core's layout, drawn by a klayout.db script
layout:
	mkdir -p build/layout
	$(PYTHON) layout/core.py build/layout/tia_core.gds

# the layout's picture in doc/
layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/tia_core.gds doc/layout.png --layers $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# the channel doing its job at the typical corner
channel:
	$(SIGNOFF) sim $(CONFIG) chan --corner tt

overload:
	$(SIGNOFF) sim $(CONFIG) chan_ovl --corner tt

# regenerate the committed PRBS7 stimuli
stimulus:
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_func.inc --high 20u --start 4u
	$(PYTHON) scripts/prbs_pwl.py tests/cases/prbs7_overload.inc --high 2m --start 1.5u --repeats 12

# capacitance of the kit's analog pad from Magic
pad-cap:
	bash scripts/pad_cap.sh

# figures for the README, from the tt runs of the last whole sign-off
plots:
	$(PYTHON) scripts/plots.py build/signoff/preamp/spec doc

clean:
	rm -rf build .pytest_cache
