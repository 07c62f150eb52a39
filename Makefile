# LESTA build and test

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise loop hd3 cmrr idd tran startup

.PHONY: all typical test unit signoff clean

all: typical

# run every bench once at the typical corner
typical:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  $(SIGNOFF) sim signoff/lesta.toml $$bench --corner tt || exit 1; \
	done

test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

# sign off every configuration
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
