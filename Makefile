SHELL := /bin/bash
TCLSH ?= tclsh

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic layout clean

all: netlists logic layout

netlists: $(NETLISTS)

# sequencer and decimator for d_cosim
logic: build/logic/antova_logic.vvp

build/logic/antova_logic.vvp: $(wildcard rtl/*.sv) scripts/build_logic.tcl
	$(TCLSH) scripts/build_logic.tcl $@

# integrator-1 core drawn with the kit's device generators
layout: build/layout/int1_core.gds

build/layout/int1_core.gds: $(wildcard layout/*.tcl)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/int1_core.tcl </dev/null
	test -s $@

build/netlist/%.spice: cells/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $< $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test tcltest signoff convert pending

# main job: the converter at typical, its codes and errors
convert: netlists logic layout
	signoff sim signoff/antova.toml convert --corner tt

tcltest:
	$(TCLSH) tests/run.tcl

# Every configuration in a signoff run of its own, side by side; the first prints as it goes and
# the others' logs follow it. signoff starts one run a worker in the order of the rows, locked rows
# first, so the locked comparator row's 120 short samples stand ahead of the bank and the
# three-stage converters. Four workers a core start those 7.6 minutes in, against 17 to 21 with
# two. Each planted fault, which gets the workers divided by the number of faults, has more than one.
# The benches' own ngspice decks wait for one of scripts/slot.sh's slots, one a core, so the
# workers do not put more of those decks on the machine than it has cores.
SIGNOFF_JOBS ?= $(shell echo $$(( 4 * $$(nproc) )))
signoff: netlists logic layout
	@mkdir -p build; first=""; pids=(); \
	for config in $(CONFIGS); do \
	    if [ -z "$$first" ]; then first=$$config; signoff run -j $(SIGNOFF_JOBS) $$config & \
	    else signoff run -j $(SIGNOFF_JOBS) $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & fi; \
	    pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do [ "$$config" = "$$first" ] || cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists logic layout tcltest signoff pending

# leaf schematics and integrator netlists from their device lists in scripts/draft
# leaf cells drawn from a device list; logic_buf is drawn in xschem
DRAFTED := int1_core ota2 cmfb2 bias clkgen strongarm dac_tg refbank
.PHONY: drafts
drafts:
	@for cell in $(DRAFTED); do $(TCLSH) scripts/draft/leaf.tcl scripts/draft/$$cell.tcl cells/$$cell.sch cells/$$cell.sym; done
	$(TCLSH) scripts/draft/int1.tcl spice/int1.spice
	$(TCLSH) scripts/draft/int2.tcl spice/int2.spice

# fixed-seed mismatch run of the converter at typical, recorded in doc/mismatch.rst, not in CI
.PHONY: mismatch crossings
JOBS ?= 3
mismatch: netlists logic layout
	signoff sim signoff/antova.toml convert --corner tt --samples 10 -j $(JOBS) --out build/mismatch; \
	status=$$?; \
	grep -H -E '^(code[1-8]|max_error_lsb9|startup_code|startup_error_lsb9|decimator_mismatches) =' \
	    build/mismatch/spec/convert/tt*/command.log; \
	exit $$status

# each block's shortest bench once at each crossing corner, recorded in doc/crossings.rst, not in CI
CROSSINGS := ff_hot_low_supply,ff_cold,ss_cold_passives_low,ff_hot_passives_high
SHORTEST := ota1_ac ota2_ac int1_step comp_offset ota1_offset ota2_offset clkgen_check logic_cosim
crossings: netlists logic layout
	signoff sim benches/crossings.toml $(SHORTEST) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# the three-stage modes at the corners that CI leaves out, and a change from the specification
# mode to high resolution and back, side by side, recorded in doc/modes.rst, not in CI
.PHONY: modes
modes: netlists logic layout
	status=0; \
	signoff sim benches/modes.toml convert_fast --corner tt,ss_hot -j 2 --out build/modes/fast & fast=$$!; \
	signoff sim benches/modes.toml convert_fine --corner ss_cold,ss_hot,ff_hot -j 3 --out build/modes/fine & fine=$$!; \
	signoff sim benches/modes.toml mode_change --corner tt --out build/modes/change & change=$$!; \
	wait $$fast || status=1; wait $$fine || status=1; wait $$change || status=1; \
	grep -H -E '^(max_error_lsb9|decimator_mismatches|model_diff_mv|v2_hold_mv|power_mw|frame[0-9]_[a-z0-9]*) =' \
	    build/modes/*/spec/*/*/command.log; \
	exit $$status

# device area of each block of the analog core, for the datasheet's estimate
.PHONY: area
area: netlists
	$(TCLSH) scripts/area.tcl core build/netlist/*.spice spice/*.spice

# sequencer and decimator through the stock OpenROAD flow, by hand into build/flow
.PHONY: flow
flow:
	$(TCLSH) flow/run.tcl

# datasheet plots from the model bench and convert at tt; needs gnuplot (gnuplot-nox), not in CI
.PHONY: plots
PLOTRUNS := build/plots/runs/spec
plots: netlists logic layout
	signoff sim signoff/antova.toml model convert --corner tt -j 2 --out build/plots/runs
	$(TCLSH) scripts/plots.tcl $(PLOTRUNS)/model/tt/blocks_specification.params $(PLOTRUNS)/model/tt/worst.params \
	    $(PLOTRUNS)/convert/tt/codes.txt doc
