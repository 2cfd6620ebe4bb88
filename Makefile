# ------------------------------------------------------------------
# Makefile : build, test and sign-off of joist
# ------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists fine-wires layout layout-plot cosim logic logic-power devloop loop-transistor test datasheet clean

all: netlists layout cosim

# ------------------------------------------------------------------
# leaf netlists from xschem
# ------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# ------------------------------------------------------------------
# drawn fine section, Magic
# ------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/mag/fine_delay.mag

# Magic exits 0 after a failed script, so the log is searched
build/mag/fine_delay.mag: mag/fine_delay.tcl
	@mkdir -p build/mag
	LAYOUT_DIR=build/mag magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/mag/fine_delay.log 2>&1 </dev/null
	@grep 'Magic DRC errors' build/mag/fine_delay.log
	@grep -q ' 0 Magic DRC errors' build/mag/fine_delay.log && test -f $@ || { rm -f $@; exit 1; }

# picture of the drawn section for the documents, KLayout's Python module
PYTHON_EXE ?= python3

layout-plot: build/mag/fine_delay.mag
	$(PYTHON_EXE) tools/layout_plot.py build/mag/fine_delay.gds doc/fine_delay_layout.png

# ------------------------------------------------------------------
# fine section with its estimated wiring, development benches only
# ------------------------------------------------------------------

# The schematic must equal the layout for LVS, so the wiring of the drawn
# section (capacitance-only extraction) is added to a copy of its netlist.
FINE_NODE_WIRE := 8.75f
FINE_LOAD_WIRE := 1.2f

fine-wires: build/fine_wires/fine_delay.spice

build/fine_wires/fine_delay.spice: $(NETLISTS)
	@mkdir -p build/fine_wires
	for leaf in $(LEAVES); do ln -sf ../netlist/$$leaf.spice build/fine_wires/$$leaf.spice; done
	rm -f $@
	awk '/^\.ends/ { for (k = 1; k <= 15; k++) print "Cwire" k " load" k " vss $(FINE_LOAD_WIRE)"; \
	    print "Cwire_node node vss $(FINE_NODE_WIRE)" } { print }' build/netlist/fine_delay.spice > $@
	@test $$(grep -c '^Cwire' $@) -eq 16 || { echo "fine_delay netlist has no single .ends"; rm -f $@; exit 1; }

# ------------------------------------------------------------------
# logic: d_cosim model and Icarus benches
# ------------------------------------------------------------------

RTL := rtl/joist_ctrl.sv rtl/joist_regs.sv rtl/joist_logic.sv

cosim: build/cosim/joist_logic.so

build/cosim/joist_logic.so: $(RTL) sim/cosim/build.sh
	sh sim/cosim/build.sh build/cosim

build/devloop/dev_loop.so: $(RTL) sim/loop/beh_blocks.v sim/loop/dev_loop.v
	@mkdir -p build/devloop
	cd build/devloop && rm -rf dev_loop_obj_dir && \
	  for file in $(abspath $^); do echo "\`include \"$$file\""; done > dev_loop.v && \
	  ngspice vlnggen -- --timing --no-sched-zero-delay -Wno-TIMESCALEMOD --timescale 1ps/1fs \
	    --top-module dev_loop dev_loop.v > vlnggen.log 2>&1; test -f dev_loop.so

devloop: build/devloop/dev_loop.so netlists
	signoff sim sim/loop.toml behavioural --corner tt

# closed transistor loop through the period step, 80 to 110 minutes of CPU a corner
CORNER ?= tt

loop-transistor: netlists cosim
	signoff sim sim/loop.toml transistor_$(CORNER) --corner $(CORNER)

build/logic/ctrl_tb: $(RTL) tb/joist_ctrl_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -s joist_ctrl_tb -o $@ $^

build/logic/skewed_tb: $(RTL) tb/joist_logic_skewed.sv tb/joist_ctrl_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -DCROSSING_SKEW -s joist_ctrl_tb -o $@ $^

build/logic/reset_tb: $(RTL) tb/joist_reset_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -s joist_reset_tb -o $@ $^

# reruns the stock flow and rewrites flow/logic_power.txt
logic-power:
	bash flow/run.sh --update-power

# vvp reports some run-time errors and carries on, so its log is searched
LOGIC_BENCHES := ctrl_tb skewed_tb reset_tb

logic: $(addprefix build/logic/,$(LOGIC_BENCHES))
	@for bench in $(LOGIC_BENCHES); do \
	  vvp -n build/logic/$$bench > build/logic/$$bench.log 2>&1; status=$$?; \
	  cat build/logic/$$bench.log; \
	  if [ $$status -ne 0 ] || grep -q 'ERROR' build/logic/$$bench.log; then \
	    echo "logic: $$bench stopped with an error" >&2; exit 1; fi; \
	done

# ------------------------------------------------------------------
# tests
# ------------------------------------------------------------------

test: cosim netlists
	$(PYTHON) -m pytest -q tests

# the datasheet is written whatever the verdict, and make then fails with signoff
datasheet: all
	signoff run signoff/joist.toml; status=$$?; $(PYTHON) tools/datasheet.py && exit $$status

clean:
	rm -rf build
