#!/usr/bin/env bash
# KLayout LVS with the kit's deck against our CDL. run_lvs.py exits 0 even on a
# mismatch, so the outcome is read from its log. Exit 0 only on a match.
#   verify/lvs.sh <layout.gds> <netlist.cdl> <topcell> [run_dir]
# LVS_RUN_MODE=deep compares hierarchically (top cells with sub-blocks: in the
# kit's default flat mode a child's pin label joins the parent's net name).
set -u
gds=${1:?usage: verify/lvs.sh <layout.gds> <netlist.cdl> <topcell> [run_dir]}
cdl=${2:?netlist}
top=${3:?topcell}
run=${4:-build/lvs/$top}
: "${PDK_ROOT:?PDK_ROOT is not set}"
py=${PYTHON_EXE:-python3}
export PDK=ihp-sg13g2
rm -rf "$run"; mkdir -p "$run"
"$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
    --layout="$gds" --netlist="$cdl" --topcell="$top" --run_dir="$run" --run_mode="${LVS_RUN_MODE:-flat}" >"$run/run_lvs.log" 2>&1
rc=$?
# the verdict (last "| Outcome |" row, MATCH on stdout / NO MATCH on stderr): verify/lvs_outcome.py
if python3 "$(dirname "$0")/lvs_outcome.py" "$run/run_lvs.log" "$top"; then
    exit 0
fi
echo "lvs $top: run_lvs.py exit $rc; log: $run/run_lvs.log" >&2
grep -iE "match|error|warning" "$run/run_lvs.log" | tail -15 >&2
exit 1
