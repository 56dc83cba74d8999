#-------------------------------------------------------------------------------
# Makefile                 Netlists, sequencer image and tests
#-------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))

.PHONY: all netlists rtl packages test signoff clean

all: netlists rtl

#---- Leaf cells ---------------------------------------------------------------
netlists: $(CELLS:%=$(BUILD)/xschem/%.spice)

# xschem exits 1 without a netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $*.spice \
	    --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

#---- Sequencer ----------------------------------------------------------------
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

#---- Checks -------------------------------------------------------------------
packages:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

test: all packages
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/ns_sar.toml

clean:
	rm -rf $(BUILD)
