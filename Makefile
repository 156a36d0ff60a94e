PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_KLAYOUT = $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
CORNERS := typical slow_cold fast_hot

.PHONY: check test gates layout picture signoff sim curvature lambda tap crossings yield datasheet flow register

check: test signoff

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

gates:
	$(PYTHON) netlist/gates.py

layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT_PYTHON) layout/wraref_core.py
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT_PYTHON) layout/wraref_bias.py

picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/wraref_core.gds doc/wraref_core_layout.png

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

sim:
	signoff sim signoff/wraref.toml $(BENCH) --corner $(CORNER)

crossings:
	$(PYTHON) bench/crossings.py

curvature:
	@status=0; for corner in $(CORNERS); do echo "$$corner:"; $(PYTHON) bench/curvature.py $$corner || status=1; done; exit $$status

lambda:
	$(PYTHON) bench/lambda.py

tap:
	$(PYTHON) bench/tap_sweep.py typical

yield:
	@for corner in $(CORNERS); do $(PYTHON) -m wraref.mismatch $$corner || exit 1; done
	$(PYTHON) -m wraref.trim_yield

datasheet: yield picture
	$(PYTHON) doc/figures.py

register:
	@status=0; for bench in bench reset; do echo "$$bench:"; $(PYTHON) bench/register.py $$bench || status=1; done; exit $$status

flow:
	bash flow/run.sh
