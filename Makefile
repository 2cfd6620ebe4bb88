# ------------------------------------------------------------------
# Makefile : build, test and sign-off of joist
# ------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PYTHON    ?= python3
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix build/netlist/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists test datasheet clean

all: netlists

# ------------------------------------------------------------------
# leaf netlists from xschem
# ------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

clean:
	rm -rf build
