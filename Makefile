PYTHON ?= python3
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIB_tt = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
LIB_ff_hot = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
SEQ = build/seq
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all setup test wake signoff crossings layout model clean

all: $(SEQ)/bruma_seq.vvp $(SEQ)/logic_leakage_tt.txt $(SEQ)/logic_leakage_ff_hot.txt layout model

# DRAWN CORE AND LEAVES
# $PYTHON_EXE is the kit tools' Python, which has the klayout module
DRAWN = bruma_core bruma_pass bruma_fb bruma_pwr bruma_por bruma_uvlo
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/devices.py layout/plan.py
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/$*.py $@

# PASS LEAF WITH MERGED FINGERS
# signoff's own extraction of the pass leaf, its fingers merged for the benches
layout: build/extracted/bruma_pass_merged.spice

build/extracted/bruma_pass_merged.spice: build/layout/bruma_pass.gds cells/bruma_pass.spice scripts/merge_fingers.py layout/bruma_pass_extract.toml
	signoff extract layout/bruma_pass_extract.toml bruma_pass
	$(PYTHON) scripts/merge_fingers.py build/extracted/bruma_pass.spice $@

# LOGIC BLOCK
# The macro's logic block through the stock flow, and its routed netlist typed
# out as SPICE for the macro's schematic
FLOW_RESULTS = build/flow/results/sky130hd/bruma_seq/base
FLOW_SOURCES = rtl/bruma_digital.sv rtl/bruma_seq.sv flow/run.sh flow/config.mk flow/bruma_seq.sdc \
  flow/pdn.tcl flow/pins.tcl flow/post_cts.tcl flow/final_checks.tcl
all: build/seq/bruma_digital.spice

$(FLOW_RESULTS)/6_final.gds: $(FLOW_SOURCES)
	rm -rf build/flow
	flow/run.sh build/flow

$(FLOW_RESULTS)/6_final.def: $(FLOW_RESULTS)/6_final.gds

build/seq/bruma_digital.spice: $(FLOW_RESULTS)/6_final.def scripts/digital_spice.py
	mkdir -p build/seq
	$(PYTHON) scripts/digital_spice.py $< $@

# HARD MACRO
# The leaves and the logic block assembled, its abstract, and its extraction
# for macro_wake with each transistor's fingers merged and the parasitic
# capacitors under 0.1 fF dropped (1.7% of the capacitance, two thirds of the
# capacitors), which takes a quarter off the run
all: macro
.PHONY: macro
macro: build/layout/bruma_macro.gds build/lef/bruma_macro.lef build/extracted/bruma_macro_merged.spice

build/layout/bruma_macro.gds: layout/bruma_macro.py layout/devices.py $(DRAWN:%=build/layout/%.gds) \
    $(FLOW_RESULTS)/6_final.gds
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/bruma_macro.py $@

build/lef/bruma_macro.lef: build/layout/bruma_macro.gds scripts/gds_lef.tcl
	LEF_GDS=$< LEF_CELL=bruma_macro LEF_OUT=$@ magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc scripts/gds_lef.tcl </dev/null

build/extracted/bruma_macro_merged.spice: build/layout/bruma_macro.gds cells/bruma_macro.spice \
    build/seq/bruma_digital.spice scripts/merge_fingers.py layout/bruma_macro_extract.toml
	signoff extract layout/bruma_macro_extract.toml bruma_macro
	$(PYTHON) scripts/merge_fingers.py build/extracted/bruma_macro.spice $@ 0.1

# SEQUENCER FOR D_COSIM
$(SEQ)/bruma_seq.vvp: benches/bruma_seq_cosim.sv rtl/bruma_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ $^

# LOGIC LEAKAGE ESTIMATE
# d_cosim draws no supply current, so the sequencer's leakage comes from Liberty
$(SEQ)/bruma_seq_%.json: rtl/bruma_seq.sv
	mkdir -p $(SEQ)
	yosys -q -l $(SEQ)/synth_$*.log -p "read_slang $<; synth -top bruma_seq -flatten; \
	  dfflibmap -liberty $(LIB_$*); abc -liberty $(LIB_$*) -dont_use sky130_fd_sc_hd__lpflow_*; \
	  opt_clean; stat; write_json $@"

$(SEQ)/logic_leakage_%.txt: $(SEQ)/bruma_seq_%.json scripts/logic_leakage.py
	$(PYTHON) scripts/logic_leakage.py $< $(LIB_$*) > $@

# MODEL
model: build/model/bruma_ldo.osdi

build/model/bruma_ldo.osdi: model/bruma_ldo.va
	mkdir -p build/model
	openvaf $< -o $@

# LOGIC BENCH
# The logic bench's wrapper brings the gated clock out of the sequencer
all: $(SEQ)/bruma_logic.vvp

$(SEQ)/bruma_logic.vvp: benches/logic_cosim.sv rtl/bruma_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -o $@ $^

# FLOW
# The sequencer through the stock flow, as the flow bench runs it
.PHONY: flow
flow:
	flow/run.sh build/flow
	$(PYTHON) flow/report.py build/flow/reports/sky130hd/bruma_seq/base

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup all
	$(PYTHON) -m pytest -q tests

wake: setup all
	signoff sim signoff/bruma.toml wake --corner tt --at iload=5m --at cload=100p

signoff: setup all
	signoff run signoff/bruma_core.toml
	signoff run signoff/bruma_blocks.toml
	signoff run signoff/bruma_macro.toml
	signoff run signoff/bruma.toml

# LONG RECORDS
# The VIN ramp and the line step on the regulator model, outside CI. Each
# record runs at its corners two at a time, and the printed figures and the
# start and end of each run are kept in build/records.log.
RECORD_RUNS = "record_ramp --corner tt,ss_hot,ff_hot" "record_line --corner tt,ss_cold,ss_hot,ff_hot"

.PHONY: records
records: setup all
	mkdir -p build/records
	date -u "+records run of %Y-%m-%d" > build/records.log
	status=0; for run in $(RECORD_RUNS); do \
	  echo "$$run: started $$(date -u +%H:%M:%S)" | tee -a build/records.log; \
	  signoff sim benches/records.toml $$run -j 2 --out build/records/$${run%% *} \
	    > build/records/run.log 2>&1 || status=1; \
	  grep -v "^Not a sign-off" build/records/run.log | tee -a build/records.log; \
	  echo "$$run: ended $$(date -u +%H:%M:%S)" | tee -a build/records.log; \
	done; exit $$status

# CORNER CROSSINGS
# Each block's shortest bench at the crossings of the specification's ranges,
# outside CI. The log is kept in build/crossings.log.
CROSSINGS = ff_hot_1v65 ss_hot_passives_low ff_hot_passives_high ss_cold_passives_low
CROSSING_RUNS = "loop --at iload=100u --at cload=100p" "loop --at iload=5m --at cload=0" \
  "psrr --at iload=5m" "noise --at iload=5m" "step --at cload=100p" \
  "dropout --at vdd=1.65 --at iload=5m --samples 0" "bias" \
  "porwake --at iload=100u --at cload=100p" "uvlo --samples 0"

crossings: setup all
	rm -f build/crossings.log
	for corner in $(CROSSINGS); do for run in $(CROSSING_RUNS); do \
	  signoff sim benches/crossings.toml $$run --corner $$corner --out build/crossings/$$corner \
	    2>&1 | grep -v "^Not a sign-off" | tee -a build/crossings.log; \
	done; done

clean:
	rm -rf build
