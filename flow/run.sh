#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
reports=$work/reports/sky130hd/sequencer/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the stock flow"
for tool in make yosys openroad klayout; do
  command -v $tool >/dev/null || fail "missing tool: $tool"
done

# stock flow, from scratch
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$NUM_CORES") > "$work/make.log" 2>&1; then
  tail -30 "$work/make.log" >&2
  fail "stock flow failed, see build/flow/make.log"
fi

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# sign-off timing, one library loaded in each session
run_timing() {
  local name=$1 library=$lib_dir/$2.lib
  local folder=$work/timing/$name
  [[ -f $library ]] || fail "missing library $library"
  mkdir -p "$folder"
  if ! FLOW_RESULTS=$results TIMING_DIR=$folder TIMING_SDC=$root/flow/constraint.sdc \
       TIMING_LIBRARY=$library TIMING_ANTENNAS=${3:-} \
       openroad -no_init -exit "$root/flow/timing.tcl" > "$folder/timing.log" 2>&1; then
    tail -20 "$folder/timing.log" >&2
    fail "timing with $2 failed, see build/flow/timing/$name/timing.log"
  fi
}

# one figure from a session's log, or failure
read_figure() {
  local value
  value=$(sed -n "s/^$2 = \(-\?[0-9][0-9.]*\)\$/\1/p" "$work/timing/$1/timing.log")
  [[ $(wc -w <<< "$value") == 1 ]] || fail "no single $2 in build/flow/timing/$1/timing.log"
  echo "$value"
}

least() {
  printf "%s\n" "$@" | sort -g | head -1
}

run_timing slow sky130_fd_sc_hd__ss_n40C_1v60 antennas
run_timing fast sky130_fd_sc_hd__ff_n40C_1v95
run_timing slow_100c sky130_fd_sc_hd__ss_100C_1v60

# route violations, from the DRC report and checked against the router's last count
drc_report=$reports/5_route_drc.rpt
route_log=$work/logs/sky130hd/sequencer/base/5_2_route.log
[[ -f $drc_report ]] || fail "the flow left no detailed route DRC report"
drc=$(grep -c "violation type:" "$drc_report" || true)
last_count=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\./\1/p' "$route_log" | tail -1)
[[ -n $last_count ]] || fail "no violation count in $route_log"
(( drc == last_count )) || fail "$drc_report lists $drc violations, the router counted $last_count"
if (( drc == 0 )) && [[ -s $drc_report ]]; then
  fail "unread lines in $drc_report"
fi
antennas=$(read_figure slow antenna_violations)

# slack and derate of each session
declare -A setup hold worst derate
for name in slow fast slow_100c; do
  setup[$name]=$(read_figure $name setup_slack_ns)
  hold[$name]=$(read_figure $name hold_slack_ns)
  worst[$name]=$(least "${setup[$name]}" "${hold[$name]}")
  derate[$name]=$(read_figure $name derate_percent)
done
least_derate=$(least "${derate[@]}")

cat << END
setup_slack_slow_ns = ${setup[slow]}
hold_slack_slow_ns = ${hold[slow]}
setup_slack_fast_ns = ${setup[fast]}
hold_slack_fast_ns = ${hold[fast]}
worst_slack_slow_ns = ${worst[slow]}
worst_slack_fast_ns = ${worst[fast]}
slack_slow_100c_ns = ${worst[slow_100c]}
derate_percent = $least_derate
drc_violations = $drc
antenna_violations = $antennas
route_violations = $((drc + antennas))
END
