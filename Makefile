SIGNOFF ?= signoff
PYTHON  ?= /usr/bin/python3
CONFIG  := signoff/essgmf.toml

include rtl/rtl.mk
include layout/layout.mk

.PHONY: all sim check test clean crossings mismatch100 hold refresh-periods ramps curves model-hd3 trim-sweep model-dr gates routed

all: rtl gates routed

# whole filter at tt: frequency response and the two-tone function bench
sim: rtl layout extract
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# signoff run, whole, on every configuration in signoff/ (the limits files are
# included by them); the pending list is printed whatever the verdict
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: rtl layout extract gates routed test
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "PENDING (signoff/pending)"; cat signoff/pending; exit $$status

# long records quoted in the design notes, not run by CI
RECORDS := records/essgmf_records.toml

# 2 ms QFG hold of one integrator, refresh on and off
hold: rtl layout extract
	$(SIGNOFF) sim $(RECORDS) hold --corner fast_hot --at refresh=0,1 --out build/hold-fast_hot
	$(SIGNOFF) sim $(RECORDS) hold --corner slow_cold --at refresh=0,1 --out build/hold-slow_cold

# whole filter over three refresh periods at fast_hot
refresh-periods: rtl layout extract
	$(SIGNOFF) sim $(RECORDS) refresh_periods --corner fast_hot --out build/refresh-periods

# linear power-on ramps of 300 us and 1 ms, each run ending 20 us after its ramp
ramps: rtl layout extract
	@status=0; for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(RECORDS) startup_ramps --corner $$corner --at shape=0 --at t_ramp=300u,1m \
	    --at t_tail=20u --out build/ramps-$$corner || status=1; \
	done; exit $$status

# the datasheet's curves (doc/plots), drawn from the benches at their corners
# (HD3 against amplitude comes from the model-hd3 record)
curves: rtl layout extract model-hd3
	@status=0; for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) ac --corner $$corner --out build/curves/ac-$$corner || status=1; \
	  $(SIGNOFF) sim $(CONFIG) wake --corner $$corner --out build/curves/wake-$$corner || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/curves/noise-tt || status=1; \
	exit $$status
	$(PYTHON) doc/plots/plot_curves.py build/curves doc/plots

test:
	$(PYTHON) tests/run.py

# REAL-NUMBER MODEL RECORDS
# outside CI, figures recorded in doc/model.md
MODEL_CORNERS := tt slow_cold fast_hot

# HD3 at 200 kHz against amplitude, up to -35 dBc
model-hd3: rtl layout extract
	@status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(RECORDS) model_hd3 --corner $$corner --out build/curves/model-hd3-$$corner || status=1; \
	done; exit $$status

# model and transistor -3 dB frequency and dc gain at every trim code, each from block
# benches at that code
trim-sweep: rtl layout extract
	@status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim -j 1 $(CONFIG) model --corner $$corner --at trim=0,1,2,3,4,5,6,7 \
	    --out build/trim-sweep/$$corner || status=1; \
	done; exit $$status

# swing for -35 dBc HD3 (model) against the integrated output noise (noise bench deck)
model-dr: rtl layout extract
	@status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(RECORDS) model_dr --corner $$corner --out build/model-dr/$$corner || status=1; \
	done; exit $$status

# SEQUENCER AS KIT CELLS
# Yosys onto the typical Liberty, then a SPICE subcircuit of the kit's
# transistor cells for the pd bench
KIT_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
GATES_LIB   := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
GATES_V     := build/seq/essgmf_seq.v
GATES_SPICE := build/seq/essgmf_seq.sp

gates: $(GATES_SPICE)

$(GATES_V): rtl/essgmf_seq.sv
	@mkdir -p $(@D)
	yosys -q -l build/seq/yosys.log -p "read_liberty -lib $(GATES_LIB); \
	  read_verilog -sv rtl/essgmf_seq.sv; hierarchy -check -top essgmf_seq; \
	  synth -top essgmf_seq -flatten; dfflibmap -liberty $(GATES_LIB); \
	  abc -liberty $(GATES_LIB); hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  splitnets -ports; opt_clean -purge; check -assert; \
	  tee -o build/seq/stat.txt stat -liberty $(GATES_LIB); \
	  write_verilog -noattr -noexpr -nohex -nodec $@"

$(GATES_SPICE): $(GATES_V) tools/gates_to_spice.py signoff/essgmf.toml
	$(PYTHON) tools/gates_to_spice.py $(GATES_V) $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@ \
	  --listed signoff/essgmf.toml

# ROUTED SEQUENCER
# The stock OpenROAD flow as the seq_flow bench runs it, here into build/, then the
# routed netlist in kit transistor cells with a capacitor on each net from its
# extraction. The flow sorts the ports, so they are put back in the order of the
# synthesized subcircuit.
FLOW_HOME    ?= /opt/orfs/flow
ROUTED_WORK  := build/seq_flow
ROUTED_DIR   := $(ROUTED_WORK)/results/ihp-sg13g2/essgmf_seq/base
ROUTED_SPEF  := $(ROUTED_DIR)/6_final.spef
ROUTED_SPICE := build/seq/essgmf_seq_routed.sp

routed: $(ROUTED_SPICE)

# the flow writes the netlist and the SPEF in one step; it is rerun from scratch,
# because its own make does not see a change in rtl/ or flow/
$(ROUTED_SPEF): rtl/essgmf_seq.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	rm -rf $(ROUTED_WORK)
	@mkdir -p $(ROUTED_WORK)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk ESSGMF_ROOT=$(CURDIR) \
	  WORK_HOME=$(CURDIR)/$(ROUTED_WORK) NUM_CORES=2 finish > $(ROUTED_WORK)/flow.log 2>&1 \
	  || { tail -n 30 $(ROUTED_WORK)/flow.log; echo "routed: the flow failed"; exit 1; }
	@test -s $(ROUTED_DIR)/6_final.v

$(ROUTED_SPICE): $(ROUTED_SPEF) tools/gates_to_spice.py tools/spef.py signoff/essgmf.toml
	@mkdir -p $(@D)
	$(PYTHON) tools/gates_to_spice.py $(ROUTED_DIR)/6_final.v $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@ \
	  --listed signoff/essgmf.toml --spef $(ROUTED_SPEF) --ports clk,en,bias_ok,qfg_rst,ready

# CROSSINGS
# each block's shortest bench once at every crossing of crossings/crossings.toml,
# at trim 100, the input at vcm and the crossing's own temperature; outside CI,
# figures recorded in doc/crossings.md
CROSSINGS := slow_cold:-40 fast_hot_low:85 slow_fastrc_cold:-40 slow_fastrc_hot:85 \
             fast_slowrc_cold:-40 fast_slowrc_hot:85

crossings: rtl layout extract gates
	@status=0; for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; temp=$${crossing##*:}; \
	  run="$(SIGNOFF) sim crossings/crossings.toml --corner $$corner --samples 0"; \
	  $$run gm_cell --at vicm=0 --at trim=4 --out build/crossings/$$corner-gm_cell || status=1; \
	  $$run cmfb --at trim=4 --out build/crossings/$$corner-cmfb || status=1; \
	  $$run qfg --at t_edge=1n --at t_skew=0 --out build/crossings/$$corner-qfg || status=1; \
	  $$run ac --at vicm=0 --at temp=$$temp --out build/crossings/$$corner-ac || status=1; \
	  $$run wake --out build/crossings/$$corner-wake || status=1; \
	  $$run pd --out build/crossings/$$corner-pd || status=1; \
	done; exit $$status

# MISMATCH, 100 SAMPLES
# the benches of the mismatch rows with 100 fixed seeds; outside CI, figures
# recorded in doc/mismatch.md
mismatch100: rtl layout extract
	@status=0; for corner in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 100 \
	    --out build/mismatch100/offset-$$corner || status=1; \
	  $(SIGNOFF) sim $(CONFIG) qfg --corner $$corner --samples 100 --at t_edge=50p --at t_skew=-1n \
	    --out build/mismatch100/qfg-$$corner || status=1; \
	done; \
	$(SIGNOFF) sim $(CONFIG) cmfb --corner fast_hot --samples 100 \
	  --out build/mismatch100/cmfb-fast_hot || status=1; \
	exit $$status

clean:
	rm -rf build
