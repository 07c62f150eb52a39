# LESTA build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise loop hd3 hd3_open cmrr idd tran startup mode mode_all reset_mid logic logic_gates logic_reset flow_reports model
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# the core's blocks before the core, which places them as subcells, then the feedback network
# and the Miller legs, which stand alone
LAYOUT_CELLS := lesta_stage1 lesta_stage2 lesta_cmfb lesta_bias lesta_core lesta_fb lesta_ccsw
# crossings whose mode changes run outside CI
MODE_CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_rc,ff_hot_high_rc,sf_cold_bias_high,ff_cold_bias_high,ss_hot_bias_low

.PHONY: all typical test unit layout flow built picture noise-split signoff mode-crossings datasheet clean

all: typical

# run every bench once at the typical corner, on the schematic, after the flow, whose netlist
# and output cells the decks take
typical: flow
	@SIGNOFF="$(SIGNOFF)" scripts/typical.sh $(BENCHES)

# CI's command: the datasheet goes to build/, so a clean clone stays clean
test: unit
	@$(MAKE) --no-print-directory built
	@$(MAKE) --no-print-directory signoff
	$(PYTHON) scripts/datasheet.py --out build/datasheet

# the layout and the logic's flow side by side: the flow keeps to two threads
built:
	@$(MAKE) --no-print-directory -j2 layout flow

# harden lesta_ctrl with the kit's stock OpenROAD flow into build/flow, and write the netlist
# and output cells that the decks take from it
flow:
	@flow/run.sh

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

# redraw the committed layout pictures in doc/
picture: layout flow
	$(PYTHON) scripts/render_layout.py

# print each block's share of the noise at 1 MHz (schematic, five locked corners)
noise-split:
	$(PYTHON) scripts/noise_split.py

# sign off every configuration
# The short ones (the drawn blocks) run first with every core. The two long ones then run
# side by side and share the cores, five eighths to lesta, which holds the mismatch runs:
# given every core each, sixteen ngspice runs shared eight cores, and an hd3 run took about
# 1.5 times the CPU time that it takes with eight runs at a time (estimated from the runs'
# wall times, 2026-12-26). Each run keeps its own log; the logs are printed in turn once
# every run has ended.
NPROC := $(shell nproc)
LONG_CONFIGS := signoff/lesta.toml signoff/lesta_crossings.toml
SHORT_CONFIGS := $(filter-out $(LONG_CONFIGS),$(CONFIGS))
J_LESTA := $(shell n=$(NPROC); j=$$(( (n * 5 + 4) / 8 )); [ $$j -ge $$n ] && j=$$(( n - 1 )); [ $$j -lt 1 ] && j=1; echo $$j)
J_CROSSINGS := $(shell n=$(NPROC); j=$$(( n - $(J_LESTA) )); [ $$j -lt 1 ] && j=1; echo $$j)
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build
	@for config in $(CONFIGS); do rm -f build/signoff-$$(basename $$config .toml).status; done
	@for config in $(SHORT_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config -j $(NPROC) >build/signoff-$$name.log 2>&1; echo $$? >build/signoff-$$name.status; \
	done
	@( $(SIGNOFF) run signoff/lesta.toml -j $(J_LESTA) >build/signoff-lesta.log 2>&1; echo $$? >build/signoff-lesta.status ) & \
	( $(SIGNOFF) run signoff/lesta_crossings.toml -j $(J_CROSSINGS) >build/signoff-lesta_crossings.log 2>&1; echo $$? >build/signoff-lesta_crossings.status ) & \
	wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; failed=1; }; \
	done; exit $$failed
	@echo "== noise at 1 MHz on the extracted core, nV/rtHz (stretch row: at most 10)"
	@awk -F, '$$1 == "noise" {print $$2, $$3; n++} END {exit n ? 0 : 1}' build/signoff/lesta/spec/values.csv \
	  || { echo "no noise figures in build/signoff/lesta/spec/values.csv"; exit 1; }

# run both mode benches at the crossings that signoff/lesta_crossings.toml leaves out
mode-crossings: layout
	$(SIGNOFF) sim signoff/lesta_crossings.toml mode mode_all --out build/mode-crossings \
	  --corner $(MODE_CROSSINGS)

# refresh doc/datasheet.rst and its curves from the last run of signoff/lesta.toml
datasheet:
	$(PYTHON) scripts/datasheet.py --out doc

clean:
	rm -rf build
