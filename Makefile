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

# Every configuration at once, each into its own log, printed when all have ended
signoff: cosim model layout
	@mkdir -p build/logs; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  cat build/logs/signoff-$${entry#*:}.log; \
	done; \
	exit $$status

clean:
	rm -rf build

-include mk/rtl.mk
-include mk/model.mk
-include mk/layout.mk
