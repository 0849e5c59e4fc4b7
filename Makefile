# umbrx build and checks

SHELL := bash
CELLS := bias lna_core mixer bbuf filter_gm filter_gmin filter_gyrator34 filter_gyrator45 filter_node1 filter_node2 filter_node3 filter_node4 filter_node5 filter_header filter_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(CURDIR)/xschem/xschemrc \
	--tcl 'set undo_type memory; set top_is_subckt 1'
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: build netlists rtl sim margins fnode mismatch crossed model-params iip3 chain-filter plots test signoff check clean

build: netlists rtl layout extract

include layout/layout.mk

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

# Least headroom of each device group over a transient with the LO and a blocker
margins: netlists
	$(PYTHON) benches/margins.py $(CORNER)

# Mixer F-node current split at frozen LO phases
fnode: build
	benches/run_block.sh $(CORNER) benches/mixer_fnode.spice
	@for f in 4.2e9 4.5e9 4.8e9; do \
	  $(PYTHON) benches/measure.py ratio build/blocks/mixer_fnode/$(CORNER)/fnode_$${f}_* \
	    --num switches --den gm --freq $$f --span 4e-9 --name fnode_split_db_$$f || exit 1; \
	done

.PHONY: margins-all fold lo-low slew

# Least headroom at every corner under each blocker, with the bound on M7
MARGIN_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
BLOCKERS := 5192.8e6 5792.8e6

margins-all: netlists
	@mkdir -p build/margins
	@failed=0; \
	for corner in $(MARGIN_CORNERS); do \
	  for blocker in $(BLOCKERS); do \
	    log=build/margins/$$corner.$$blocker.log; \
	    $(PYTHON) benches/margins.py $$corner --blocker $$blocker > $$log 2>&1 || failed=1; \
	    echo "$$corner, blocker $$blocker Hz:"; \
	    grep -E "^bound|out of saturation|intended|^margins:" $$log | sed 's/^/  /'; \
	  done; \
	done; \
	exit $$failed

# Folding-source replica against the F nodes and the switch current, LO off and on
fold: netlists
	benches/run_block.sh $(CORNER) benches/fold_replica.spice
	@grep -E "^(iref_ua|rep_f_off_mv|rep_f_on_mv|isw_off_ma|isw_on_ma|isw_change_pct) =" \
	  build/blocks/fold_replica/$(CORNER)/run.log

# Blocker and two-tone benches with the LO 20 % low (200 mV peak), every corner
LO_LOW_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

lo-low: build
	@mkdir -p build/lo_low
	@for corner in $(LO_LOW_CORNERS); do \
	  for bench in blocker chain_two_tone; do \
	    log=build/lo_low/$$bench.$$corner.log; \
	    signoff sim signoff/umbrx.toml $$bench --corner $$corner --samples 0 --at alo=0.2 \
	      --out build/lo_low/$$bench.$$corner > $$log 2>&1 || { tail -5 $$log; exit 1; }; \
	    grep -E "^$$bench " $$log; \
	  done; \
	done

# Buffer rising edge into the ADC load at one corner
slew: netlists
	benches/run_block.sh $(CORNER) benches/buffer_slew.spice
	@grep -E "^(ibuf_ma|step_slew_v_per_ns|follower_min_ua) =" build/blocks/buffer_slew/$(CORNER)/run.log

# Mismatch away from tt, 30 fixed-seed samples each
MISMATCH_RUNS := chain_if50:ss_hot chain_if50:ff_cold bias_startup:ss_cold bias_startup:ff_hot

mismatch: build
	@mkdir -p build/mismatch
	@for run in $(MISMATCH_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  echo "signoff sim signoff/umbrx.toml $$bench --corner $$corner --samples 30"; \
	  signoff sim signoff/umbrx.toml $$bench --corner $$corner --samples 30 > build/mismatch/$$bench.$$corner.log 2>&1 \
	    || { tail -5 build/mismatch/$$bench.$$corner.log; exit 1; }; \
	  grep -E "^($$bench|row) " build/mismatch/$$bench.$$corner.log; \
	done

# Shortest bench of each block at the corners that cross the locked ones
CROSSED_CORNERS := ss_cold_hv ss_hot_hv ff_hot_lv ff_cold_lv ss_cold_rclow ss_hot_rclow \
	ff_cold_rchigh ff_hot_rchigh sf_hot_lv fs_cold_lv
CROSSED_BENCHES := bias_startup lna_match lna_noise lna_stability chain_if250 supply_pd

crossed: build
	@mkdir -p build/crossed
	@failed=0; \
	for corner in $(CROSSED_CORNERS); do \
	  for bench in $(CROSSED_BENCHES); do \
	    log=build/crossed/$$bench.$$corner.log; \
	    signoff sim benches/crossed.toml $$bench --corner $$corner --samples 0 > $$log 2>&1 || failed=1; \
	    grep -E "^($$bench|row) " $$log || { echo "$$bench at $$corner printed no figures"; failed=1; }; \
	  done; \
	done; \
	grep -l -E "^row .*(missed|not measured)" build/crossed/*.log && failed=1; \
	exit $$failed

# Model parameter files of every corner, for top-level simulation
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model-params: build
	@failed=0; pids=(); \
	for corner in $(MODEL_CORNERS); do benches/model_corner.sh $$corner & pids+=($$!); done; \
	for pid in "$${pids[@]}"; do wait $$pid || failed=1; done; \
	exit $$failed

# Two-tone sweep of the transistor chain, -50 to -30 dBm per tone, every corner
iip3: build
	@mkdir -p build/iip3
	signoff sim benches/iip3.toml two_tone_sweep > build/iip3/two_tone_sweep.log 2>&1 \
	  || { tail -5 build/iip3/two_tone_sweep.log; exit 1; }
	@grep -E "^two_tone_sweep " build/iip3/two_tone_sweep.log

# Chain benches with the channel filter between the mixer and the buffers, at the trim search's code
chain-filter: build
	benches/chain_filter.sh $(CORNER)

# Datasheet curves from runs at every corner
PLOT_BENCHES := model lna_noise lna_match

plots: build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@mkdir -p build/plots
	@for bench in $(PLOT_BENCHES); do \
	  echo "signoff sim signoff/umbrx.toml $$bench"; \
	  signoff sim signoff/umbrx.toml $$bench > build/plots/$$bench.log 2>&1 \
	    || { tail -5 build/plots/$$bench.log; exit 1; }; \
	done
	$(PYTHON) doc/plots.py
	$(MAKE) layout-png

test:
	$(PYTHON) tests/test_measure.py
	$(PYTHON) tests/test_margins.py
	$(PYTHON) tests/test_current_sign.py
	$(PYTHON) tests/test_model_params.py
	$(PYTHON) tests/test_noise_dsb.py
	$(PYTHON) tests/test_filter_measure.py

signoff: build
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: build test signoff

clean:
	rm -rf build
