PYTHON ?= python3
CORNER ?= tt
export CORNER

.PHONY: all loop whole merge-check model-bench logic osc tables cosim lint test pytest signoff clean

all: loop

# MAIN JOB
loop: cosim model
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

tables:
	$(PYTHON) scripts/tables.py

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim model
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

-include mk/rtl.mk
-include mk/model.mk
