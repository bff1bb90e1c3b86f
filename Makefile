# silvern: what a user asks for.
#   make sim    the main job: the whole slice converts the 32-step ramp at tt, printing its codes
#   make crossings  the span at the six crossings of benches/crossings.toml, and vtc, lsb and ramp
#               at the R11 crossing ff 85 C 1.08 V: run once outside CI (doc/crossings.md); the
#               other R11 crossing and the lowest-span case are project corners (signoff/silvern.toml)
#   make encoder  the encoder's RTL in Icarus: all 32768 therm patterns and the reset test, both
#               capture edges (benches/encoder.py, the encoder bench of signoff/silvern.toml)
#   make layout draws the Vernier array: build/gds/silvern_vernier.gds (layout/vernier_array.py)
#   make layout-png  doc/vernier_array.png from that GDS (committed; layout/png.py)
#   make flow   the encoder through the stock OpenROAD flow (flow/run.py, 2 threads, ~1 min):
#               route violations, slack at the slow and fast corners, area and power
#   make flow-png  doc/encoder_layout.png from the flow's GDS (committed; flow/png.py)
#   make test   builds the encoder for d_cosim and the array's layout, checks the co-simulation
#               set-up, runs the measurement tests and `signoff run` on every configuration in
#               signoff/, and prints signoff/pending (what is not met or not built yet)

PYTHON   ?= python3
IVERILOG ?= iverilog
NGSPICE  ?= ngspice

COSIM := build/cosim
ENCODER_SV := rtl/silvern_encoder.sv

KLAYOUT  ?= klayout
# IHP's PCells (library SG13_dev) load in KLayout with the kit's technology folder on its path
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz
GDS := build/gds/silvern_vernier.gds

SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim cosim-check encoder sim crossings pytest signoff test layout layout-png flow flow-png

all: test

# The encoder compiled for ngspice's d_cosim (simulation="ivlng"): one build per capture edge.
# File names stay lower case: ngspice lowers the case of a path in sim_args.
cosim: $(COSIM)/silvern_encoder.vvp $(COSIM)/silvern_encoder_negedge.vvp

$(COSIM)/silvern_encoder.vvp: $(ENCODER_SV)
	@mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(COSIM)/silvern_encoder_negedge.vvp: $(ENCODER_SV)
	@mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -Wall -P silvern_encoder.CAPTURE_NEGEDGE=1 -o $@ $<

# The Vernier array drawn from the kit's PCells, with the sizes of its leaf schematics.
layout: $(GDS)

$(GDS): layout/vernier_array.py cells/silvern_dstage.sp cells/silvern_arbiter.sp cells/gen_vernier.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_RUN) -rd out=$(dir $@) -r layout/vernier_array.py

# The committed picture of the array (generated from the GDS; not part of the test).
layout-png: $(GDS)
	$(KLAYOUT_RUN) -rd gds=$(GDS) -rd png=doc/vernier_array.png -r layout/png.py

# The encoder (capture at the clk fall) through the stock ORFS flow on sg13g2_stdcell; the same
# script is the bench `flow` of signoff/silvern.toml. Everything it writes is under build/flow.
FLOW_GDS := build/flow/results/ihp-sg13g2/silvern_encoder/base/6_final.gds
flow:
	$(PYTHON) flow/run.py

# The committed picture of the routed encoder (generated from the flow's GDS).
flow-png: $(FLOW_GDS)
	$(KLAYOUT) -zz -rd gds=$(FLOW_GDS) -rd png=doc/encoder_layout.png -r flow/png.py

$(FLOW_GDS):
	$(PYTHON) flow/run.py

# The co-simulation set-up (bridges, port order, reset, both capture edges) in plain ngspice;
# fails unless every code read back is the expected one and no bit is unknown.
cosim-check: cosim
	@for deck in cosim_check cosim_check_negedge; do \
	  echo "== tests/cases/$$deck.sp"; \
	  (cd tests/cases && $(NGSPICE) -b $$deck.sp) > $(COSIM)/$$deck.log 2>&1; \
	  grep -E '^(code_|failures|unknown_bits)' $(COSIM)/$$deck.log; \
	  grep -qx 'failures = 0' $(COSIM)/$$deck.log && grep -qx 'unknown_bits = 0' $(COSIM)/$$deck.log \
	    || { echo "cosim-check: $$deck failed (log: $(COSIM)/$$deck.log)"; exit 1; }; \
	done

# The encoder's self-checking bench and reset test (rows logic_failures, logic_patterns,
# logic_reset); exits non-zero when a build or a run can't be read.
encoder:
	$(PYTHON) benches/encoder.py

# The main job: the ramp through the whole slice at the typical corner (schematic).
sim: cosim
	$(SIGNOFF) sim signoff/silvern.toml ramp --corner tt

# Crossings of the specification's ranges that no locked corner holds; outside CI (long).
CROSSINGS := x_ss_hv_bcs,x_ff_lv_bcs,x_ff_lv_wcs,x_ff_hv_wcs,x_tt_bcs,x_tt_wcs
crossings: cosim
	$(SIGNOFF) sim benches/crossings.toml span --corner $(CROSSINGS) --out build/crossings/span
	$(SIGNOFF) sim benches/crossings.toml vtc lsb ramp --corner x_ff_lv_bcs --out build/crossings/r11

pytest:
	$(PYTHON) -m pytest -q tests

# The sign-off: only a last line of SIGNOFF PASS is signed off. The pending list is printed
# whatever the verdict.
signoff: cosim layout
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "== signoff/pending: not met or not built yet"; cat signoff/pending; exit $$status

test: cosim layout cosim-check pytest signoff
