# apus-mux

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim check-tools layout picture unit signoff test clean

all: test

# main job: the whole channel at typical
sim: check-tools
	signoff sim signoff/apus_mux.toml channel --corner tt

check-tools:
	@for tool in ngspice magic signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "Error: $$tool is not installed"; exit 1; }; \
	done
	@echo "tools: ngspice, magic, signoff and $(PYTHON) found"

# drawn core; Magic exits 0 after a script error, so the GDS is removed first and checked after
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null
	test -s $@

# picture of the drawn core for the README, committed
picture: build/layout/core.gds
	$(PYTHON_EXE) layout/picture.py build/layout/core.gds doc/core_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the open items
signoff: check-tools layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: check-tools unit layout signoff

clean:
	rm -rf build
