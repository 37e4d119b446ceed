#!/usr/bin/env bash
# ============================================================================
# repro_stop.sh  --  transient stops of the channel, reproduced at tt
# ============================================================================
# Two reproductions, each run with the kit's models and with the scratch
# models whose gate current is off:
#   reset  benches/repro/reset.sp on the ladder as it is and with the
#          first-cut reset restored;
#   edge   benches/repro/edge.sp on the whole channel, with the default
#          absolute current tolerance and with abstol=1e-10.
# Prints one line a run.
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=$root/build/repro
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Netlists of both resets
# ----------------------------------------------------------------------------

for tree in present first_cut; do
  mkdir -p "$work/$tree"
  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$work/$tree"
  if [ "$tree" = first_cut ]; then
    patch -s -p1 -d "$work/$tree" < benches/repro/first_cut_reset.patch
  fi
  make -s -C "$work/$tree" netlist > /dev/null
done

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

header() {  # models
  local model_dir=$kit/models
  [ "$1" = gate_off ] && model_dir=$root/build/nogate/models
  for lib in "MOSlv mos_tt" "MOShv mos_tt" "RES res_typ" "CAP cap_typ" "HBT hbt_typ" "DIO dio_tt"; do
    set -- $lib
    echo ".lib $model_dir/corner$1.lib $2"
  done
  echo ".temp 27"
  echo ".param vdd=1.2"
}

deck() {  # case tree models option
  local run=$work/runs/$1_$2_$3_${4:-default}
  mkdir -p "$run"
  {
    for osdi in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $kit/osdi/$osdi.osdi"; done
    echo "set num_threads=1"
  } > "$run/.spiceinit"
  cp benches/clock.inc "$run/"
  {
    echo "stop reproduction: $1, $2 tree, $3 models, ${4:-default options}"
    header "$3"
    cat "$work/$2"/build/netlist/*.spice
    echo ".include $work/$2/spice/ladder.spice"
    if [ "$1" = edge ]; then
      echo ".include $work/$2/spice/squelch.spice"
      echo ".include $work/$2/benches/drive.inc"
    fi
    tail -n +2 "benches/repro/$1.sp" | sed "s/^\.option \(.*\)/.option \1 $4/"
  } > "$run/run.sp"
  (cd "$run" && ngspice -b run.sp > run.log 2>&1 || true) &
}

deck reset present   kit      ""
deck reset present   gate_off ""
deck reset first_cut kit      ""
deck reset first_cut gate_off ""
deck edge  present   kit      ""
deck edge  present   gate_off ""
deck edge  present   kit      abstol=1e-10
deck edge  present   gate_off abstol=1e-10
wait

# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------

for run in "$work"/runs/*; do
  log=$run/run.log
  reached=$(sed -n 's/^last_time *= *//p' "$log")
  iterations=$(sed -n 's/^Transient iterations *= *//p' "$log")
  stop=$(grep -o 'Timestep too small; time = [^,]*' "$log" || true)
  printf '%-42s ' "$(basename "$run"):"
  if [ -n "$stop" ]; then
    echo "stopped (${stop}), ${iterations:-?} iterations"
  elif [ -n "$reached" ]; then
    echo "ran to ${reached} s, ${iterations:-?} iterations"
  else
    echo "no result, see $log"
  fi
done
