# taut-window build and checks

BLOCKS := divider dda fdta rectifier window range selftest lshift_dn lshift_up bias
BUILD := build
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PDK := ihp-sg13g2

NETLISTS := $(BLOCKS:%=$(BUILD)/xschem/%.spice)
COSIM := $(BUILD)/rtl/sequencer.vvp

.PHONY: all build netlists rtl main test unit signoff pending crossings clean

# MAIN JOB
# The whole circuit at typical, with the logic, through its scripted sequence.
all: main

main: build
	signoff sim signoff/checker.toml function --corner tt

build: netlists rtl

netlists: $(NETLISTS)

rtl: $(COSIM)

# xschem exits 1 without a netlist where HOME has no .xschem folder.
$(BUILD)/xschem/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

$(COSIM): rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# CHECKS
test: build unit signoff pending

unit:
	tclsh tests/run.tcl
	tclsh tests/logic/logic.test
	tclsh model/tests.tcl

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature, process and
# passive ranges, outside CI, and each drawn block's own row there. Its figures are recorded
# in doc/crossings.rst.
CROSSING_BENCHES := static rise step pulse function dda_loop open_loop bias_startup fdta_step tracking settle wake range_trip range_step wake_test wake_standing selftest_block
CROSSING_CORNERS := ss_hot_3v0,ff_hot_3v0,ff_cold_3v0,sf_3v3,fs_3v3,fs_cold_3v0,sf_hot_3v6,ss_bcs_cold_3v0,ff_wcs_hot_3v6
DRAWN := divider:divider_delay window:window_delay bias:bias_settle lshift_dn:lshift_dn_delay lshift_up:lshift_up_delay fdta:fdta_delay rectifier:rectifier_delay range:range_delay selftest:selftest_block checker_core:static

crossings: build
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 --out $(BUILD)/crossings
	@for pair in $(DRAWN); do \
	  block=$${pair%%:*}; \
	  signoff sim signoff/crossings/$$block.toml $${pair#*:} --corner $(CROSSING_CORNERS) --out $(BUILD)/crossings-$$block || exit 1; \
	done

# LAYOUT
# Each script in layout/ draws one block in Magic, sourcing layout/geometry.tcl, and writes
# build/layout/BLOCK.gds. Every block is also turned into a plain subcircuit, which the drawn
# blocks' own benches use for the blocks around them.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(filter-out geometry,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout datasheet
build: layout

layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds) $(BLOCKS:%=$(BUILD)/blocks/%.spice)

$(BUILD)/layout/%.gds: layout/%.tcl layout/geometry.tcl $(NETLISTS)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(@D)/$*.log 2>&1 || (tail -20 $(@D)/$*.log; exit 1)
	@test -s $@ || (tail -20 $(@D)/$*.log; exit 1)

# The core is drawn from the blocks' own GDS. Its LVS reads design/checker_core.spice
# without the estimated wire loads, which only the block benches use.
CORE_BLOCKS := $(filter-out checker_core,$(LAYOUTS))

$(BUILD)/layout/checker_core.gds: $(CORE_BLOCKS:%=$(BUILD)/layout/%.gds)

$(BUILD)/core/checker_core.spice: design/checker_core.spice
	@mkdir -p $(@D)
	sed -e '/^\* WIRE LOADS/,/^\.ends/{/^\.ends/!d}' $< >$@
	@! grep -q cparasitic $@

layout: $(BUILD)/core/checker_core.spice

# xschem comments out the .subckt and .ends lines of a netlist's top cell.
$(BUILD)/blocks/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+/+/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< >$@

# The transistor runs of the figures and the model's trip boundary at the three corners.
datasheet: $(LAYOUTS:%=doc/figures/%_layout.png) model-plane
	tclsh scripts/datasheet.tcl $(BUILD)/model

doc/figures/%_layout.png: layout/picture.py $(BUILD)/layout/%.gds
	@mkdir -p $(@D)
	klayout -zz -rd gds=$(BUILD)/layout/$*.gds -rd png=$@ -r layout/picture.py

clean:
	rm -rf $(BUILD)

# MODEL
# Records of the real-number model too long for CI. The model bench gives each corner's
# parameters in build/model, and the plane and the sines run the model with them in Icarus.
MODEL_OUT := $(BUILD)/model
MODEL_PARAMETERS := $(foreach corner,tt slow_cold fast_hot,$(MODEL_OUT)/spec/model/$(corner)/model_parameters.svh)

.PHONY: model-parameters model-plane model-sines

model-parameters: $(MODEL_PARAMETERS)

# One signoff run writes all three corners, two ngspice processes at a time.
$(MODEL_PARAMETERS) &: $(NETLISTS) $(BUILD)/layout/dda.gds scripts/model.tcl model/checker_model.sv model/modes_tb.sv rtl/sequencer.sv $(wildcard bench/model_*.sp) bench/range_trip.sp bench/selftest_block.sp
	signoff sim signoff/checker.toml model --corner tt,slow_cold,fast_hot -j 2 --out $(MODEL_OUT)
	@for file in $(MODEL_PARAMETERS); do test -s $$file || { echo "no parameters in $$file"; exit 1; }; done

model-plane: $(MODEL_PARAMETERS)
	tclsh scripts/model.tcl plane $(MODEL_OUT) tt slow_cold fast_hot

model-sines: $(MODEL_PARAMETERS)
	tclsh scripts/model.tcl sines $(MODEL_OUT) tt slow_cold fast_hot
