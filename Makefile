# rawtide-synth build

SHELL := bash
PYTHON ?= python3
CELLS := refbuf dtc pfd bbpd cp lpf vco div23_tspc div23 outbuf bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlist rtl layout layout-plot test check lock-tt loop-swaps whole-loop characterise clean

all: netlist rtl layout

netlist: $(NETLISTS)

# xschem needs a user folder, and several runs starting in one second need the memory undo
# sub-sheets of any cell are xschem/CELL_*.sch, so every netlist depends on every sheet
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd xschem && xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@if grep -Eqw 'net[0-9]+' $@; then echo "$@: unlabelled net (a pin touches no label)"; grep -Ew 'net[0-9]+' $@; rm -f $@; exit 1; fi

# the drawn pump: Magic places the kit's devices and the script's wiring, and writes the GDS
layout: build/layout/cp.gds build/layout/cp.spice

build/layout/cp.gds: layout/cp.py
	$(PYTHON) layout/cp.py

# the netlist that the benches simulate: Magic's extraction with each device's fingers merged,
# which runs the pump bench in about half the time of the finger-by-finger netlist
build/layout/cp.spice: build/layout/cp.gds build/netlist/cp.spice layout/cp_extract.py
	$(PYTHON) layout/cp_extract.py

# the committed plot of the drawn pump
layout-plot: build/layout/cp.gds
	$(PYTHON) doc/plots/cp_layout.py

# Icarus image of the logic, which ngspice's d_cosim (ivlng) loads, and the logic's testbenches
RTL_SOURCES := $(RTL) rtl/rawtide_tables.svh
IVERILOG := iverilog -g2012 -Wall -I rtl
RTL_TESTBENCHES := rawtide_mod_tb rawtide_cal_tb rawtide_lock_tb rawtide_handshake_tb rawtide_ctrl_tb
# the directed testbenches take their own tables, found ahead of the generated ones
DIRECTED := iverilog -g2012 -Wall -I tests/cases/directed -I rtl

rtl: build/rtl/rawtide_ctrl.vvp build/rtl/rawtide_ctrl_reset_tb.vvp $(RTL_TESTBENCHES:%=build/rtl/%.vvp)

build/rtl/rawtide_ctrl.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -s rawtide_ctrl -o $@ $(RTL)

build/rtl/rawtide_ctrl_reset_tb.vvp: tb/rawtide_ctrl_reset_tb.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -s rawtide_ctrl_reset_tb -o $@ $< $(RTL)

build/rtl/rawtide_ctrl_tb.vvp: tests/cases/rawtide_ctrl_tb.sv tests/cases/rawtide_ring_model.sv $(RTL_SOURCES) tests/cases/directed/rawtide_tables.svh
	@mkdir -p build/rtl
	$(DIRECTED) -s rawtide_ctrl_tb -o $@ tests/cases/rawtide_ctrl_tb.sv tests/cases/rawtide_ring_model.sv $(RTL)

build/rtl/%_tb.vvp: tests/cases/%_tb.sv $(RTL_SOURCES) tests/cases/directed/rawtide_tables.svh
	@mkdir -p build/rtl
	$(DIRECTED) -s $*_tb -o $@ $< $(RTL)

# the Icarus reset test, which prints unknown_outputs and fails on any unknown output bit
.PHONY: rtl-reset
rtl-reset: build/rtl/rawtide_ctrl_reset_tb.vvp
	vvp -n $<

# Python packages of the benches, the model and the tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q tests

# the test command of the README and of CI
check: setup all
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/cp.toml signoff/rawtide.toml; do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the ring's current noise at the three corners, one ngspice at a time
.PHONY: ring-noise
ring-noise: netlist
	@for corner in tt ss_hot ff_cold; do \
		$(PYTHON) -m benches.ring_noise --corner $$corner || exit 1; \
	done

# the closed loop at tt with its lock transient plot
# signoff sim keeps a command bench's output in the run's log until the bench ends, so we follow
# that log while it runs and print signoff's rows after it. The plot is drawn whenever the settling
# run left its data, and the target ends with signoff's status.
LOOP_RUN := build/signoff/rawtide.sim.loop/spec/loop/tt

lock-tt: setup all
	@rm -rf $(LOOP_RUN); mkdir -p build
	@status=0; \
	signoff sim signoff/rawtide.toml loop --corner tt > build/lock-tt.log 2>&1 & pid=$$!; \
	tail --pid=$$pid -n +1 -F $(LOOP_RUN)/command.log 2>/dev/null; \
	wait $$pid || status=$$?; \
	cat build/lock-tt.log; \
	if [ -f $(LOOP_RUN)/settle/detector_error.txt ]; then \
		$(PYTHON) doc/plots/lock_transient.py $(LOOP_RUN) || status=1; \
	else \
		echo "lock-tt: the settling run left no data, so no plot"; \
	fi; \
	exit $$status

# one characterisation at tt for the logic's tables and the logic bench's plant, about 15 CPU-minutes
# Run it on a clean tree, so that both outputs name a commit that holds the circuit they describe.
characterise: setup all
	$(PYTHON) -m benches.tables

# longer runs outside CI, each recording its results in doc/
loop-swaps: setup all
	signoff sim signoff/rawtide.toml loop --corner tt
	$(PYTHON) -m benches.swaps

# one settling run of the loop at tt with every block as transistors, about 1.8 CPU-hours (outside CI)
# CP_NETLIST=build/netlist/cp.spice runs it on the schematic pump.
CP_NETLIST ?= build/layout/cp.spice
WHOLE_LOOP := build/whole_loop

whole-loop: setup all
	@if [ ! -f $(CP_NETLIST) ]; then \
		echo "whole-loop: $(CP_NETLIST) missing (make layout writes it; CP_NETLIST=build/netlist/cp.spice takes the schematic pump)"; \
		exit 1; \
	fi
	@mkdir -p $(WHOLE_LOOP)
	set -o pipefail; $(PYTHON) -m benches.whole_loop --cp-netlist $(CP_NETLIST) --folder $(WHOLE_LOOP) 2>&1 | tee $(WHOLE_LOOP).log
	$(PYTHON) doc/plots/whole_loop.py $(WHOLE_LOOP)

clean:
	rm -rf build
