PYTHON ?= build/venv/bin/python
CORNER ?= tt
export CORNER
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
export TMPDIR ?= /tmp

.PHONY: all setup loop whole merge-check model-bench logic osc propwin tables cosim lint test pytest signoff signoff-vco clean

all: loop

# SET-UP
# System packages, and the Python packages in build/venv, once
setup: build/venv/installed

build/venv/installed: scripts/setup.sh
	bash scripts/setup.sh

# MAIN JOB
loop: setup cosim model
	$(PYTHON) bench/loop.py

# Ten reference cycles with every block as transistors, started in lock
whole: cosim model
	$(PYTHON) bench/loop.py --whole

# Merged against full tracking bank, free-running at the fitted codes
merge-check: cosim model
	$(PYTHON) bench/loop.py --merge-check

model-bench: cosim model
	$(PYTHON) bench/model.py

logic: cosim model
	$(PYTHON) bench/logic.py

osc:
	$(PYTHON) bench/osc.py

propwin:
	$(PYTHON) bench/propwin.py

tables:
	$(PYTHON) scripts/tables.py

# TESTS
test: setup pytest signoff signoff-vco

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration runs after this one, since beside it the two run the machine out of memory
signoff: cosim model layout
	signoff run signoff/pll.toml

signoff-vco: layout
	signoff run signoff/vco.toml

clean:
	rm -rf build

-include mk/rtl.mk
-include mk/model.mk
-include mk/layout.mk
