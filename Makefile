# umbrx build and checks

SHELL := bash
CELLS := bias lna_core mixer bbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build netlists rtl sim margins fnode test signoff check clean

build: netlists rtl

netlists: $(NETLISTS)

rtl: build/rtl/umbrx_seq.vvp

# Netlist each leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@$(XSCHEM) -o $(CURDIR)/$(@D) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

# Compile the sequencer for d_cosim
build/rtl/umbrx_seq.vvp: rtl/umbrx_seq.sv
	@mkdir -p $(@D)
	@echo "compile umbrx_seq"
	iverilog -g2012 -Wall -o $@ $<

sim: build
	signoff sim signoff/umbrx.toml chain_if50 --corner tt

margins: build
	$(PYTHON) benches/margins.py $(CORNER)

# Mixer F-node current split at frozen LO phases
fnode: build
	benches/run_block.sh $(CORNER) benches/mixer_fnode.spice
	@for f in 4.2e9 4.5e9 4.8e9; do \
	  $(PYTHON) benches/measure.py ratio build/blocks/mixer_fnode/$(CORNER)/fnode_$${f}_* \
	    --num switches --den gm --freq $$f --span 4e-9 --name fnode_split_db_$$f || exit 1; \
	done

test:
	$(PYTHON) tests/test_measure.py
	$(PYTHON) tests/test_margins.py

signoff: build
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: build test signoff

clean:
	rm -rf build
