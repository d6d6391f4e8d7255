PYTHON ?= python3
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
LIB_tt = $(LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
LIB_ff_hot = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
SEQ = build/seq

.PHONY: all test wake signoff clean

all: $(SEQ)/bruma_seq.vvp $(SEQ)/logic_leakage_tt.txt $(SEQ)/logic_leakage_ff_hot.txt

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

test: all
	$(PYTHON) -m pytest -q tests

wake: all
	signoff sim signoff/bruma.toml wake --corner tt --at iload=5m --at cload=100p

signoff: all
	signoff run signoff/bruma.toml

clean:
	rm -rf build
