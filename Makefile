# apus-mux

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all sim check-tools unit signoff test clean

all: test

# main job: the whole channel at typical
sim: check-tools
	signoff sim signoff/apus_mux.toml channel --corner tt

check-tools:
	@for tool in ngspice signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "Error: $$tool is not installed"; exit 1; }; \
	done
	@echo "tools: ngspice, signoff and $(PYTHON) found"

unit:
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the open items
signoff: check-tools
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: check-tools unit signoff

clean:
	rm -rf build
