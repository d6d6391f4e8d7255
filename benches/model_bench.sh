# Steps shared by the command benches that run the regulator model: each sets
# bench, root and dir, then calls these in turn.

osdi=build/model/bruma_ldo.osdi

# BUILT INPUTS
# A stale image or model would judge old sources, so each must be newer than its source
require_newer() {
  local pair
  for pair in "$@"; do
    set -- $pair
    if [ ! -f "$1" ] || [ ! "$1" -nt "$2" ]; then
      echo "$bench: $1 is missing or older than $2, run make" >&2
      exit 1
    fi
  done
}

# MODEL FIT
fit_model() {
  if ! python3 model/fit.py "$dir/fit" > "$dir/fit.log" 2>&1; then
    tail -n 20 "$dir/fit.log" >&2
    echo "$bench: the model fit failed, see $dir/fit.log" >&2
    exit 1
  fi
}

# DECK AND SIMULATION
# Arguments: the deck, the run's name, the sequencer image and the name the
# deck's d_cosim reads it under. ngspice lowers the case of d_cosim's path, so
# the image and the model are linked into the run folder under lower-case names.
simulate_model_deck() {
  local deck=$1 run=$2 image=$3 link=$4
  ln -sf "$root/$image" "$dir/$link"
  ln -sf "$root/$osdi" "$dir/bruma_ldo.osdi"
  printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nosdi ./bruma_ldo.osdi\n' > "$dir/.spiceinit"
  {
    head -n 1 "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/benches/bruma_bench.inc"
    echo ".include $root/model/bruma_ldo_model.spice"
    echo ".include $dir/fit/bruma_ldo_fit.lib"
    tail -n +2 "$deck"
  } > "$dir/$run.sp"

  rm -f "$dir/$run.dat"
  if ! (cd "$dir" && ngspice -b "$run.sp" > "$run.log" 2>&1); then
    echo "$bench: ngspice exited with an error, see $dir/$run.log" >&2
    exit 1
  fi
  if grep -qiE "^error|fatal|aborted|timestep too small|failed" "$dir/$run.log"; then
    echo "$bench: ngspice reported an error, see $dir/$run.log" >&2
    exit 1
  fi
}
