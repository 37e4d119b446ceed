#!/usr/bin/env bash
# ============================================================================
# repro_stop.sh  --  reset-time transient stop, four runs at tt
# ============================================================================
# Runs benches/repro/stop.sp on the ladder as it is and with the first-cut
# reset restored, each with the kit's models and with the scratch models
# whose gate current is off. Prints one line a run.
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=build/repro
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Netlists of both resets
# ----------------------------------------------------------------------------

for reset in present first_cut; do
  source_tree=$work/$reset/tree
  mkdir -p "$source_tree"
  tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$source_tree"
  if [ "$reset" = first_cut ]; then
    patch -s -p1 -d "$source_tree" < benches/repro/first_cut_reset.patch
  fi
  make -s -C "$source_tree" netlist > /dev/null
done

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

for reset in present first_cut; do
  for models in kit gate_off; do
    run=$work/$reset/$models
    mkdir -p "$run"
    model_dir=$kit/models
    [ "$models" = gate_off ] && model_dir=$root/build/nogate/models
    {
      for osdi in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $kit/osdi/$osdi.osdi"; done
      echo "set num_threads=1"
    } > "$run/.spiceinit"
    {
      echo "stop reproduction, $reset reset, $models models"
      for lib in "MOSlv mos_tt" "MOShv mos_tt" "RES res_typ" "CAP cap_typ" "HBT hbt_typ" "DIO dio_tt"; do
        set -- $lib
        echo ".lib $model_dir/corner$1.lib $2"
      done
      echo ".temp 27"
      echo ".param vdd=1.2"
      cat "$work/$reset"/tree/build/netlist/*.spice
      echo ".include $root/$work/$reset/tree/spice/ladder.spice"
      tail -n +2 benches/repro/stop.sp
    } > "$run/run.sp"
    (cd "$run" && ngspice -b run.sp > run.log 2>&1 || true) &
  done
done
wait

for reset in present first_cut; do
  for models in kit gate_off; do
    log=$work/$reset/$models/run.log
    reached=$(sed -n 's/^last_time *= *//p' "$log")
    iterations=$(sed -n 's/^Transient iterations *= *//p' "$log")
    stop=$(grep -o 'Timestep too small; time = [^,]*' "$log" || true)
    printf '%-10s reset, %-8s models: ' "$reset" "$models"
    if [ -n "$stop" ]; then
      echo "stopped (${stop}), ${iterations:-?} iterations"
    elif [ -n "$reached" ]; then
      echo "ran to ${reached} s, ${iterations:-?} iterations"
    else
      echo "no result, see $log"
    fi
  done
done
