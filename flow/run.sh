#!/usr/bin/env bash
# Stock OpenROAD flow of the logic

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
  echo "usage: flow/run.sh RUN_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
: "${FLOW_HOME:?must name the stock OpenROAD flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Clear an earlier run, because the flow's make would keep its results
for part in logs objects reports results; do
  rm -rf "$work/$part/sky130hd/vco_adc_logic"
done

# Keep TMPDIR short, because Yosys's abc can hang on a long one when TERM is unset
export TMPDIR=/tmp

# Run every step up to the final report
# NUM_CORES is fixed at 2 so that the run costs the same on every machine and
# leaves the other cores to the benches that run beside it.
echo "flow: running vco_adc_logic in $work" >&2
if ! make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  echo "flow: the flow failed, see $work/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi

# Read the figures from the flow's reports
echo "flow: reading the reports" >&2
cd "$root"
exec python3 -m vcoadc.flow "$work"
