#!/bin/bash
set -euo pipefail

root=$PWD
dir=${SIGNOFF_DIR:?run under signoff}
vdd=${SIGNOFF_VDD:?run under signoff}
image=build/seq/bruma_logic.vvp
osdi=build/model/bruma_ldo.osdi

# BUILT INPUTS
# A stale image or model would judge old sources, so each must be newer than its source
for pair in "$image rtl/bruma_seq.sv" "$image benches/logic_cosim.sv" "$osdi model/bruma_ldo.va"; do
  set -- $pair
  if [ ! -f "$1" ] || [ ! "$1" -nt "$2" ]; then
    echo "logic: $1 is missing or older than $2, run make" >&2
    exit 1
  fi
done

# MODEL FIT
if ! python3 model/fit.py "$dir/fit" > "$dir/fit.log" 2>&1; then
  tail -n 20 "$dir/fit.log" >&2
  echo "logic: the model fit failed, see $dir/fit.log" >&2
  exit 1
fi

# DECK
# ngspice lowers the case of d_cosim's path, so the image and the model are
# linked into the run folder under lower-case names
ln -sf "$root/$image" "$dir/logic.vvp"
ln -sf "$root/$osdi" "$dir/bruma_ldo.osdi"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi ./bruma_ldo.osdi\n' > "$dir/.spiceinit"
{
  head -n 1 benches/logic.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/benches/bruma_bench.inc"
  echo ".include $root/model/bruma_ldo_model.spice"
  echo ".include $dir/fit/bruma_ldo_fit.lib"
  tail -n +2 benches/logic.sp
} > "$dir/logic.sp"

# SIMULATION
rm -f "$dir/logic.dat"
(cd "$dir" && ngspice -b logic.sp > logic.log 2>&1)
if grep -qiE "^error|fatal|aborted|timestep too small" "$dir/logic.log"; then
  echo "logic: ngspice reported an error, see $dir/logic.log" >&2
  exit 1
fi
python3 benches/logic_check.py "$dir/logic.dat" --vdd "$vdd"

# RESET TEST
iverilog -g2012 -o "$dir/reset.vvp" benches/seq_reset_tb.sv rtl/bruma_seq.sv
if ! vvp -n "$dir/reset.vvp" > "$dir/reset.log" 2>&1 || ! grep -q "^unknowns = [0-9]*$" "$dir/reset.log"; then
  cat "$dir/reset.log" >&2
  echo "logic: the reset test gave no figure" >&2
  exit 1
fi
cat "$dir/reset.log"
