PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: check test signoff sim curvature lambda tap crossings

check: test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

sim:
	signoff sim signoff/wraref.toml $(BENCH) --corner $(CORNER)

crossings:
	$(PYTHON) bench/crossings.py

curvature:
	@status=0; for corner in typical slow_cold fast_hot; do echo "$$corner:"; $(PYTHON) bench/curvature.py $$corner || status=1; done; exit $$status

lambda:
	$(PYTHON) bench/lambda.py

tap:
	$(PYTHON) bench/tap_sweep.py typical
