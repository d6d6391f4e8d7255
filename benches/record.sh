#!/bin/bash
set -euo pipefail

record=${1:?usage: record.sh ramp|line}
root=$PWD
dir=${SIGNOFF_DIR:?run under signoff}
vdd=${SIGNOFF_VDD:?run under signoff}
: "${SIGNOFF_HEADER:?run under signoff}" "${SIGNOFF_NETLIST:?run under signoff}"
image=build/seq/bruma_seq.vvp
osdi=build/model/bruma_ldo.osdi

case $record in
  ramp) built=("$osdi model/bruma_ldo.va" "$image rtl/bruma_seq.sv" "$image benches/bruma_seq_cosim.sv") ;;
  line) built=("$osdi model/bruma_ldo.va") ;;
  *) echo "record: no record named $record" >&2; exit 2 ;;
esac

# BUILT INPUTS
# A stale image or model would record old sources, so each must be newer than its source
for pair in "${built[@]}"; do
  set -- $pair
  if [ ! -f "$1" ] || [ ! "$1" -nt "$2" ]; then
    echo "record: $1 is missing or older than $2, run make" >&2
    exit 1
  fi
done

# MODEL FIT
if ! python3 model/fit.py "$dir/fit" > "$dir/fit.log" 2>&1; then
  tail -n 20 "$dir/fit.log" >&2
  echo "record: the model fit failed, see $dir/fit.log" >&2
  exit 1
fi

# DECK
# ngspice lowers the case of d_cosim's path, so the image and the model are
# linked into the run folder under lower-case names
ln -sf "$root/$image" "$dir/record.vvp"
ln -sf "$root/$osdi" "$dir/bruma_ldo.osdi"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi ./bruma_ldo.osdi\n' > "$dir/.spiceinit"
{
  head -n 1 "benches/record_$record.sp"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $root/benches/bruma_bench.inc"
  echo ".include $root/model/bruma_ldo_model.spice"
  echo ".include $dir/fit/bruma_ldo_fit.lib"
  tail -n +2 "benches/record_$record.sp"
} > "$dir/$record.sp"

# SIMULATION
rm -f "$dir/$record.dat"
if ! (cd "$dir" && ngspice -b "$record.sp" > "$record.log" 2>&1); then
  echo "record: ngspice exited with an error, see $dir/$record.log" >&2
  exit 1
fi
if grep -qiE "^error|fatal|aborted|timestep too small|failed" "$dir/$record.log"; then
  echo "record: ngspice reported an error, see $dir/$record.log" >&2
  exit 1
fi
python3 benches/record_check.py "$record" "$dir/$record.dat" --vdd "$vdd"
