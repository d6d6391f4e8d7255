#!/bin/bash
set -euo pipefail

bench=logic
root=$PWD
dir=${SIGNOFF_DIR:?run under signoff}
vdd=${SIGNOFF_VDD:?run under signoff}
image=build/seq/bruma_logic.vvp
source benches/model_bench.sh

require_newer "$image rtl/bruma_seq.sv" "$image benches/logic_cosim.sv" "$osdi model/bruma_ldo.va"
fit_model
simulate_model_deck benches/logic.sp logic "$image" logic.vvp
python3 benches/logic_check.py "$dir/logic.dat" --vdd "$vdd"

# RESET TEST
iverilog -g2012 -o "$dir/reset.vvp" benches/seq_reset_tb.sv rtl/bruma_seq.sv
if ! vvp -n "$dir/reset.vvp" > "$dir/reset.log" 2>&1 || ! grep -q "^unknowns = [0-9]*$" "$dir/reset.log"; then
  cat "$dir/reset.log" >&2
  echo "logic: the reset test gave no figure" >&2
  exit 1
fi
cat "$dir/reset.log"
