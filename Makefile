# rawtide-synth build

SHELL := bash
PYTHON ?= python3
CELLS := refbuf dtc pfd bbpd cp lpf vco div23_tspc div23 outbuf bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlist rtl test check lock-tt loop-swaps clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem needs a user folder, and several runs starting in one second need the memory undo
# sub-sheets of any cell are xschem/CELL_*.sch, so every netlist depends on every sheet
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd xschem && xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@if grep -Eqw 'net[0-9]+' $@; then echo "$@: unlabelled net (a pin touches no label)"; grep -Ew 'net[0-9]+' $@; rm -f $@; exit 1; fi

rtl: build/rtl/rawtide_mod.vvp rtl-testbench

# Icarus image that ngspice's d_cosim (ivlng) loads, and the testbench of the modulator
build/rtl/rawtide_mod.vvp: rtl/rawtide_mod.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s rawtide_mod -o $@ $<

.PHONY: rtl-testbench
rtl-testbench: build/rtl/rawtide_mod.vvp
	iverilog -g2012 -Wall -s rawtide_mod_tb -o build/rtl/rawtide_mod_tb.vvp tests/cases/rawtide_mod_tb.sv rtl/rawtide_mod.sv

# Python packages of the benches, the model and the tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q tests

# the test command of the README and of CI
check: setup all
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/rawtide.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the closed loop at tt with its lock transient plot
lock-tt: setup all
	signoff sim signoff/rawtide.toml loop --corner tt
	$(PYTHON) doc/plots/lock_transient.py

# longer runs outside CI, each recording its results in doc/
loop-swaps: setup all
	signoff sim signoff/rawtide.toml loop --corner tt
	$(PYTHON) -m benches.swaps

clean:
	rm -rf build
