#!/usr/bin/env bash
# ============================================================================
# run.sh  --  OpenROAD flow of the CTCSS decoder and its figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set: point it at OpenROAD-flow-scripts/flow}"

rtl=$root/rtl/ctcss_decoder.sv
[ -f "$rtl" ] || { echo "missing $rtl" >&2; exit 1; }

results=$out/results/ihp-sg13g2/ctcss_decoder/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
  echo "flow: $1" >&2
  [ -f "${2:-}" ] && tail -n 30 "$2" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Stock flow, synthesis to final
# ----------------------------------------------------------------------------

# The folder may hold files of its caller, so only this script's own go.
mkdir -p "$out"
rm -rf "$out"/{logs,objects,reports,results} "$out"/{flow,drc,timing_*}.log "$out/final_drc.rpt"

# ORFS writes scratch files into its working folder, so it runs in $out.
make -C "$out" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  finish > "$out/flow.log" 2>&1 || fail "the flow stopped" "$out/flow.log"

for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "no $file"
done

# ----------------------------------------------------------------------------
# Slack, each corner in its own session
# ----------------------------------------------------------------------------

read_figure() {
  local name=$1 log=$2 value
  value=$(sed -n "s/^$name = \(-\{0,1\}[0-9][0-9]*\.[0-9][0-9]*\)\$/\1/p" "$log")
  [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single $name in $log"
  echo "$value"
}

setup=()
hold=()
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$out/timing_$corner.log
  DECODER_LIB=$libs/sg13g2_stdcell_$corner.lib \
  DECODER_ODB=$results/6_final.odb \
  DECODER_SPEF=$results/6_final.spef \
  DECODER_SDC=$root/flow/ctcss_decoder.sdc \
    openroad -no_init -exit -threads 2 "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at $corner stopped" "$log"
  value=$(read_figure setup_slack_ns "$log")
  setup+=("$value")
  value=$(read_figure hold_slack_ns "$log")
  hold+=("$value")
done

# ----------------------------------------------------------------------------
# Rule check of the routed layout
# ----------------------------------------------------------------------------

drc=$out/final_drc.rpt
DECODER_ODB=$results/6_final.odb DECODER_DRC=$drc \
  openroad -no_init -exit -threads 2 "$root/flow/drc.tcl" > "$out/drc.log" 2>&1 \
  || fail "the rule check stopped" "$out/drc.log"
[ -f "$drc" ] || fail "no $drc"
violations=$(grep -c '^violation type:' "$drc" || true)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

worst() { printf '%s\n' "$@" | sort -g | head -n 1; }

echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
echo "route_violations = $violations"
