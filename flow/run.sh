#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh      sequencer through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

work=$PWD/build/flow
log=$work/flow.log

# fresh run folder
rm -rf "$work"
mkdir -p "$work"

# synthesis to the routed and extracted design
status=0
make -C "$work" -f "${FLOW_HOME:?}/Makefile" \
    DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" finish > "$log" 2>&1 || status=$?

# keep the log and text reports with a sign-off run
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$log" "$SIGNOFF_DIR/"
    find "$work/reports" -name '*.rpt' -exec cp {} "$SIGNOFF_DIR/" \;
fi

if [ $status -ne 0 ]; then
    tail -n 40 "$log" >&2
    echo "flow failed (exit $status), log in $log" >&2
    exit 1
fi

# figures
python3 -m ruttrimsense.flow_reports "$work"
