#!/bin/bash
set -euo pipefail

record=${1:?usage: record.sh ramp|line}
bench=record
root=$PWD
dir=${SIGNOFF_DIR:?run under signoff}
vdd=${SIGNOFF_VDD:?run under signoff}
: "${SIGNOFF_HEADER:?run under signoff}" "${SIGNOFF_NETLIST:?run under signoff}"
image=build/seq/bruma_seq.vvp
source benches/model_bench.sh

case $record in
  ramp) require_newer "$osdi model/bruma_ldo.va" "$image rtl/bruma_seq.sv" "$image benches/bruma_seq_cosim.sv" ;;
  line) require_newer "$osdi model/bruma_ldo.va" ;;
  *) echo "record: no record named $record" >&2; exit 2 ;;
esac

fit_model
simulate_model_deck "benches/record_$record.sp" "$record" "$image" record.vvp
python3 benches/record_check.py "$record" "$dir/$record.dat" --vdd "$vdd"
