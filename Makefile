PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KIT_KLAYOUT = $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
CORNERS := typical slow_cold fast_hot
LEAVES := wraref_core wraref_bias wraref_startup wraref_buffer wraref_level
KLAYOUT = KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT_PYTHON)

.PHONY: check test gates layout leaves lef picture signoff configs sim curvature lambda tap crossings yield options datasheet flow routed register

# the flow beside the leaves, then the tests beside the sign-off once the layout and its abstract are built
check:
	@$(MAKE) --no-print-directory -j2 lef
	@$(MAKE) --no-print-directory -j2 test configs

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

gates:
	$(PYTHON) netlist/gates.py

# the leaves, then the macro around them and the register's routed block
layout: routed leaves
	$(KLAYOUT) layout/wraref_top.py

leaves:
	@for leaf in $(LEAVES); do $(KLAYOUT) layout/$$leaf.py || exit 1; done

lef: layout
	$(KLAYOUT_PYTHON) layout/lef.py build/gds/wraref_top.gds wraref_top build/lef/wraref_top.lef

picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/wraref_top.gds doc/wraref_top_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/wraref_core.gds doc/wraref_core_layout.png

signoff: layout
	@$(MAKE) --no-print-directory configs

# every configuration at once, their reports printed in turn
configs:
	@mkdir -p build/logs; runs=""; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/$$name.log 2>&1 & runs="$$runs $$!:$$name"; done; \
	status=0; for run in $$runs; do wait $${run%%:*} || status=1; cat build/logs/$${run#*:}.log; done; \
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

# design options on the model, after make yield
options:
	$(PYTHON) -m wraref.options

datasheet: yield picture
	$(PYTHON) doc/figures.py

register:
	@status=0; for bench in bench reset; do echo "$$bench:"; $(PYTHON) bench/register.py $$bench || status=1; done; exit $$status

flow:
	bash flow/run.sh

# the routed block's netlist for the macro's LVS
routed: flow
	$(PYTHON) netlist/gates.py --routed
	$(PYTHON) netlist/top.py
