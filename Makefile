# apus-mux

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim check-tools layout picture controllers unit signoff test load-sweep col-scan-full col-ripple flow plots clean

all: test

check-tools:
	@for tool in ngspice magic iverilog vvp yosys openroad signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "Error: $$tool is not installed"; exit 1; }; \
	done
	@echo "tools: ngspice, magic, iverilog, vvp, yosys, openroad, signoff and $(PYTHON) found"

# drawn blocks; Magic exits 0 after a script error, so each GDS is removed first and checked after
DRAWN := core site lna lpf bias
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
layout: $(LAYOUTS)

# Magic's log goes whole to build/layout/CELL.log. Only the script's own lines and error lines are shown, with
# the log's tail on failure, and a GDS written before an error is removed so that make does not keep it.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@
	mkdir -p $(@D)
	@echo "magic layout/$*.tcl >$(@D)/$*.log"
	@status=0; \
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl </dev/null >$(@D)/$*.log 2>&1 || status=1; \
	grep -Ei -e '^$*: ' -e '\<(error|fatal)\>' $(@D)/$*.log; \
	if grep -Eqi '\<(error|fatal)\>' $(@D)/$*.log; then status=1; fi; \
	test -s $@ || { echo "Error: Magic wrote no $@"; status=1; }; \
	if [ $$status -ne 0 ]; then \
	  echo "== last 40 lines of $(@D)/$*.log"; tail -n 40 $(@D)/$*.log; rm -f $@; exit 1; \
	fi

# pictures of the drawn blocks for the README and the datasheet, committed
picture: $(LAYOUTS)
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# controllers for the channel, regain, scan and column runs, loaded by ngspice's d_cosim
CONTROLLERS := build/ctrl/channel_ctrl.vvp build/ctrl/regain_ctrl.vvp build/ctrl/scan_ctrl.vvp \
  build/ctrl/col_ctrl.vvp build/ctrl/col_scan_ctrl.vvp
controllers: $(CONTROLLERS)

# main job: the whole channel at typical, with the drawn core extracted
sim: check-tools layout $(CONTROLLERS)
	signoff sim signoff/apus_mux.toml channel --corner tt

build/ctrl/channel_ctrl.vvp: rtl/apus_ctrl.sv benches/channel_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s channel_ctrl -o $@ $^

# site 3 after the start-up hold, then site 3 again at 500 us
build/ctrl/regain_ctrl.vvp: rtl/apus_ctrl.sv benches/channel_ctrl.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -s channel_ctrl -P channel_ctrl.FIRST_SITE=3 -P channel_ctrl.SECOND_SITE=3 \
	  -P channel_ctrl.SECOND_REQUEST_US=500 -o $@ $(filter %.sv,$^)

# scan from reset with 2 ms record windows
build/ctrl/scan_ctrl.vvp: rtl/apus_ctrl.sv benches/scan_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s scan_ctrl -o $@ $^

# site 4, then site 5 at 1 ms, on the 64-site controller
build/ctrl/col_ctrl.vvp: rtl/apus_ctrl.sv benches/col_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s col_ctrl -o $@ $^

# column scan from reset with 1 ms record windows, and with 2 ms windows for the full scan
build/ctrl/col_scan_ctrl.vvp: rtl/apus_ctrl.sv benches/col_scan_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -s col_scan_ctrl -o $@ $^

build/ctrl/col_scan_full.vvp: rtl/apus_ctrl.sv benches/col_scan_ctrl.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -s col_scan_ctrl -P col_scan_ctrl.RECORD=20000 -o $@ $(filter %.sv,$^)

unit:
	$(PYTHON) -m pytest -q tests

# every configuration whole, then the open items
signoff: check-tools layout $(CONTROLLERS)
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: check-tools unit layout signoff

# upper corner against the output load, every corner; outside CI, recorded in the datasheet
load-sweep: check-tools layout
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/apus_mux.toml ac --corner $$corner --at cload=1p,5p,10p,20p,50p || exit 1; \
	done

# all 64 visits of the column's scan at every corner with 2 ms windows; outside CI, its summary is committed
col-scan-full: check-tools layout build/ctrl/col_scan_full.vvp
	$(PYTHON) -m benches.col_scan_full

# the column under the supply square at every corner and both settle phases; outside CI, its record is committed
col-ripple: check-tools
	$(PYTHON) -m benches.col_ripple_full

# controller through the stock OpenROAD flow; signoff runs it as the flow bench
flow:
	$(PYTHON) -m flow.run

# datasheet curves from the benches at every corner; outside CI, the PNG files are committed
plots: check-tools layout $(CONTROLLERS)
	for bench in ac psrr model channel overload regain scan; do \
	  signoff sim signoff/apus_mux.toml $$bench || exit 1; \
	done
	signoff sim signoff/apus_col64.toml scan --corner tt
	$(PYTHON) -m doc.plots build/signoff doc

clean:
	rm -rf build
