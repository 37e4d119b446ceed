#!/usr/bin/env bash
# ============================================================================
# repro_stop.sh  --  transient stops reproduced on kit and scratch models
# ============================================================================
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=$root/build/repro
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
jobs=${REPRO_JOBS:-2}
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

# Every model file must come from one folder. A deck that also reads a file
# from the kit's model folder (as signoff's bondpad include does) makes
# ngspice load the kit's sg13_lv cards in place of the scratch ones, with
# the gate current on.
header() {  # models corner
  local model_dir=$kit/models process temp vdd passive
  [ "$1" = gate_off ] && model_dir=$root/build/nogate/models
  case $2 in
    tt)         process=tt temp=27  vdd=1.2  passive=typ ;;
    ss_cold_hv) process=ss temp=-20 vdd=1.32 passive=wcs ;;
    *)          echo "unknown corner $2" >&2; exit 1 ;;
  esac
  for lib in "MOSlv mos_$process" "MOShv mos_$process" "RES res_$passive" \
             "CAP cap_$passive" "HBT hbt_$passive" "DIO dio_$process"; do
    set -- $lib
    echo ".lib $model_dir/corner$1.lib $2"
  done
  echo ".temp $temp"
  echo ".param vdd=$vdd"
}

# Runs go in the background, at most $jobs at once.
deck() {  # case tree models option [corner]
  local corner=${5:-tt}
  local run=$work/runs/$1_$2_$3_${4:-default}
  [ "$corner" = tt ] || run=${run}_$corner
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n || true; done
  mkdir -p "$run"
  {
    for osdi in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $kit/osdi/$osdi.osdi"; done
    echo "set num_threads=1"
  } > "$run/.spiceinit"
  cp benches/clock.inc "$run/"
  {
    echo "stop reproduction: $1, $2 tree, $3 models, ${4:-default options}, $corner"
    header "$3" "$corner"
    cat "$work/$2"/build/netlist/*.spice
    [ "$1" = comparator ] || echo ".include $work/$2/spice/ladder.spice"
    if [ "$1" = edge ]; then
      echo ".include $work/$2/spice/squelch.spice"
      echo ".include $work/$2/benches/drive.inc"
    fi
    tail -n +2 "benches/repro/$1.sp" | sed "s/^\.option \(.*\)/.option \1 $4/"
  } > "$run/run.sp"
  (cd "$run" && ngspice -b run.sp > run.log 2>&1 || true) &
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# comparator threshold run, 0.5 us steps
deck comparator present   kit      ""           ss_cold_hv
deck comparator present   gate_off ""           ss_cold_hv

# ladder reset, present and first-cut
deck reset      present   kit      ""
deck reset      present   gate_off ""
deck reset      first_cut kit      ""
deck reset      first_cut gate_off ""

# whole channel at the tenth clock edge
deck edge       present   kit      ""
deck edge       present   gate_off ""
deck edge       present   kit      abstol=1e-10
deck edge       present   gate_off abstol=1e-10
wait

# ----------------------------------------------------------------------------
# Outcomes
# ----------------------------------------------------------------------------

for run in "$work"/runs/*; do
  log=$run/run.log
  reached=$(sed -n 's/^last_time *= *//p' "$log")
  iterations=$(sed -n 's/^Transient iterations *= *//p' "$log")
  stop=$(grep -o 'Timestep too small; time = [^,]*' "$log" || true)
  printf '%-48s ' "$(basename "$run"):"
  if [ -n "$stop" ]; then
    echo "stopped (${stop}), ${iterations:-?} iterations"
  elif [ -n "$reached" ]; then
    echo "ran to ${reached} s, ${iterations:-?} iterations"
  else
    echo "no result, see $log"
  fi
done
