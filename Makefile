# LESTA build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise loop hd3 hd3_open cmrr idd tran startup mode mode_all logic logic_reset model
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# blocks before the core, which places them as subcells
LAYOUT_CELLS := lesta_stage1 lesta_stage2 lesta_cmfb lesta_bias lesta_core

.PHONY: all typical test unit layout picture noise-split signoff datasheet clean

all: typical

# run every bench once at the typical corner, on the schematic
typical:
	@SIGNOFF="$(SIGNOFF)" scripts/typical.sh $(BENCHES)

# CI's command: the datasheet goes to build/, so a clean clone stays clean
test: unit layout signoff
	$(PYTHON) scripts/datasheet.py --out build/datasheet

# draw the core and its blocks into build/layout
layout:
	@mkdir -p build/layout
	@cd build/layout && for cell in $(LAYOUT_CELLS); do \
	  echo "== magic $$cell"; \
	  rm -f $$cell.mag; magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1; \
	  grep -E "DRC_COUNT|bbox|ms$$" $$cell.log; \
	  test -f $$cell.mag || { echo "magic wrote no $$cell.mag"; tail -20 $$cell.log; exit 1; }; \
	  ! grep -q -E "^Error|invalid command" $$cell.log || { tail -20 $$cell.log; exit 1; }; \
	done

unit:
	$(PYTHON) -m pytest -v tests

# redraw the committed layout picture in doc/
picture: layout
	$(PYTHON) scripts/render_layout.py

# print each block's share of the noise at 1 MHz (schematic, five locked corners)
noise-split:
	$(PYTHON) scripts/noise_split.py

# sign off every configuration
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== noise at 1 MHz on the extracted core, nV/rtHz (stretch row: at most 10)"
	@awk -F, '$$1 == "noise" {print $$2, $$3; n++} END {exit n ? 0 : 1}' build/signoff/lesta/spec/values.csv \
	  || { echo "no noise figures in build/signoff/lesta/spec/values.csv"; exit 1; }

# refresh doc/datasheet.rst and its curves from the last run of signoff/lesta.toml
datasheet:
	$(PYTHON) scripts/datasheet.py --out doc

clean:
	rm -rf build
