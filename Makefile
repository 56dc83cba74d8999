#-------------------------------------------------------------------------------
# Makefile                 Netlists, sequencer image and tests
#-------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))

.PHONY: all netlists rtl packages test signoff crossed clean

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

#---- Crossed corners -----------------------------------------------------------
# Each bench once at each crossed corner, outside CI; `make -j4 crossed`. A failed
# row is recorded in its log and the summary, and does not stop the others.
# CROSSED_VIEW= (empty) runs the drawn op-amp extracted instead of its schematic.
CROSSED_VIEW    ?= --schematic
CROSSED_CORNERS := slow_cold_fast_passives fast_hot_low_supply slow_hot_fast_passives \
                   fast_cold_slow_passives fast_hot_slow_passives
CROSSED_BENCHES := startup wake opamp settle pd dc model
CROSSED_RUNS    := $(foreach bench,$(CROSSED_BENCHES),\
                   $(foreach corner,$(CROSSED_CORNERS),$(BUILD)/crossed/$(bench).$(corner).log))

crossed: $(CROSSED_RUNS)
	@grep -h '^row \|^[a-z_]* [a-z_]*: ' $(CROSSED_RUNS) > $(BUILD)/crossed/summary.txt || true
	@cat $(BUILD)/crossed/summary.txt

$(BUILD)/crossed/%.log: | all
	@mkdir -p $(@D)
	signoff sim corners/crossed.toml $(word 1,$(subst ., ,$*)) $(CROSSED_VIEW) \
	    --corner $(word 2,$(subst ., ,$*)) --out $(BUILD)/crossed/$* > $@.part 2>&1; \
	    echo "exit status $$?" >> $@.part; mv $@.part $@

#---- Sequencer flow -----------------------------------------------------------
# The sequencer through the ORFS flow alone, a few minutes on two cores
.PHONY: flow
flow:
	@mkdir -p $(BUILD)/flow
	SIGNOFF_DIR=$(abspath $(BUILD)/flow) python3 benches/flow.py

#---- Overload and back ----------------------------------------------------------
# The converter through four conversions at 1.1 V differential and back to code
# 600.30 at three corners in both modes, beside the model's codes for the same
# burst from block runs without mismatch (build/overload/summary.txt). Outside
# CI: each converter run takes 10 to 20 CPU-minutes, two at a time.
# OVERLOAD_VIEW=--schematic simulates the op-amp's schematic in place of its
# extraction.
OVERLOAD_VIEW    ?=
OVERLOAD_CORNERS := typ slow_cold fast_hot
OVERLOAD_JOBS    ?= 2

.PHONY: overload
overload: netlists rtl $(if $(OVERLOAD_VIEW),,extracted)
	@mkdir -p $(BUILD)/overload
	@for corner in $(OVERLOAD_CORNERS); do \
	    rm -rf $(BUILD)/overload/model_$$corner; \
	    signoff sim signoff/ns_sar.toml model $(OVERLOAD_VIEW) --corner $$corner --samples 0 \
	        --out $(BUILD)/overload/model_$$corner > $(BUILD)/overload/model_$$corner.log 2>&1 \
	        || { tail -5 $(BUILD)/overload/model_$$corner.log; exit 1; }; \
	done
	python3 benches/overload.py --out $(BUILD)/overload --corners $(OVERLOAD_CORNERS) \
	    --jobs $(OVERLOAD_JOBS)

#---- Op-amp statistics -----------------------------------------------------------
# The op-amp's short deck (static output common mode, offset in both chopper
# phases, gain) over 100 mismatch samples at every corner, outside CI; the
# summary lines that signoff prints go to build/statistics/summary.txt
STATISTICS_CORNERS := typ slow_cold slow_hot fast_cold fast_hot
STATISTICS_JOBS    ?= 4

.PHONY: statistics
statistics: all
	@mkdir -p $(BUILD)/statistics
	@rm -f $(BUILD)/statistics/summary.txt
	@for corner in $(STATISTICS_CORNERS); do \
	    signoff sim signoff/ns_sar.toml cm --corner $$corner --samples 100 -j $(STATISTICS_JOBS) \
	        --out $(BUILD)/statistics/$$corner > $(BUILD)/statistics/$$corner.log 2>&1; \
	    grep '^cm \|^row ' $(BUILD)/statistics/$$corner.log >> $(BUILD)/statistics/summary.txt \
	        || { tail -5 $(BUILD)/statistics/$$corner.log; exit 1; }; \
	done
	@cat $(BUILD)/statistics/summary.txt

#---- Datasheet plots ----------------------------------------------------------
# Reads the model runs of the last `make signoff` and runs the wake and opamp
# benches itself
.PHONY: plots
plots: all
	python3 doc/plot_datasheet.py

#---- Checks -------------------------------------------------------------------
packages:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

test: all packages
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/ns_sar.toml

clean:
	rm -rf $(BUILD)

#---- Op-amp layout ------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

# A few seconds, so it is part of every build
all: layout

layout: $(BUILD)/layout/opamp.gds

$(BUILD)/layout/opamp.gds: layout/opamp.tcl
	@mkdir -p $(@D)
	LAYOUT_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null \
	    > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	@grep -q '^opamp: wrote' $(@D)/magic.log || { tail -20 $(@D)/magic.log; rm -f $@; exit 1; }

# The op-amp's extraction with its parallel fingers merged, which every bench
# of ns_sar.toml simulates (87 transistors in place of 220, the same circuit)
.PHONY: extracted
all: extracted

extracted: $(BUILD)/extracted/opamp_merged.spice

$(BUILD)/extracted/opamp_merged.spice: $(BUILD)/layout/opamp.gds $(BUILD)/xschem/opamp.spice \
                                       ns_sar/netlist.py
	signoff extract signoff/opamp.toml opamp
	python3 -m ns_sar.netlist $(BUILD)/extracted/opamp.spice $@

layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py
