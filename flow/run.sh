#!/usr/bin/env bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow}
# a parallel make above (make -j test) would hand its flags and job server to the flow, which then stops
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" --no-print-directory)
export NUM_CORES=1 TMPDIR=/tmp

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results
results=$work/results/ihp-sg13g2/outifa_encoder/base

# stock flow
if ! "${flow[@]}" > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "the flow failed, see $work/flow.log" >&2
  exit 1
fi

# routed slack, one corner a session
setup=""
hold=""
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: //p")
  if [[ -z $liberty ]]; then
    echo "the flow gives no $name" >&2
    exit 1
  fi
  if ! (cd "$root" && CORNER=$corner LIBERTY=$liberty RESULTS=$results REPORTS=$work \
        openroad -exit -no_init -threads 1 flow/timing.tcl) > "timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log"
    exit 1
  fi
  read -r _ _ _ corner_setup _ corner_hold _ electrical < <(grep '^corner ' "timing_$corner.log")
  echo "$corner corner: setup slack $corner_setup ns, hold slack $corner_hold ns, $electrical slew, load or fanout violations (timing_$corner.rpt)"
  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b ? a : b) }')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b ? a : b) }')
done

# detailed router's last count
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  logs/ihp-sg13g2/outifa_encoder/base/5_2_route.json)

# pin loads for the analog decks
(cd "$root" && RESULTS=$results LOADS=$work/encoder_loads.csv openroad -exit -no_init -threads 1 flow/loads.tcl) > loads.log 2>&1 \
  || { tail -n 20 loads.log; exit 1; }
if ! cmp -s <(tail -n +2 "$root/flow/encoder_loads.csv") <(tail -n +2 encoder_loads.csv); then
  echo "note: flow/encoder_loads.csv differs from this layout's loads ($work/encoder_loads.csv)"
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
