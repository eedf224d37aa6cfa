SHELL := /bin/bash
TCLSH ?= tclsh

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch scripts/netlist.tcl
	$(TCLSH) scripts/netlist.tcl $< $@

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test tcltest signoff convert pending

# main job: the converter at typical, its codes and errors
convert: netlists
	signoff sim signoff/antova.toml convert --corner tt

tcltest:
	$(TCLSH) tests/run.tcl

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists tcltest signoff pending
