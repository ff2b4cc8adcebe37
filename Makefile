PYTHON ?= python3
CORNER ?= tt
export CORNER

.PHONY: all loop loop-whole osc tables cosim lint test pytest signoff clean

all: loop

# MAIN JOB
loop: cosim
	$(PYTHON) bench/loop.py

# Ten reference cycles with every block as transistors: about an hour of CPU a corner, so not in CI
loop-whole: cosim
	$(PYTHON) bench/loop.py --whole

osc:
	$(PYTHON) bench/osc.py

tables:
	$(PYTHON) scripts/tables.py

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

-include mk/rtl.mk
