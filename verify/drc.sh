#!/usr/bin/env bash
# KLayout DRC with the kit's full deck (density/fill excluded: those belong to a
# finished tile). Prints per-rule violation counts; exits 1 on any violation,
# 2 on a tool failure.
#   verify/drc.sh <layout.gds> <topcell> [run_dir]
set -u
gds=${1:?usage: verify/drc.sh <layout.gds> <topcell> [run_dir]}
top=${2:?topcell}
run=${3:-build/drc/$top}
: "${PDK_ROOT:?PDK_ROOT is not set}"
py=${PYTHON_EXE:-python3}
export PDK=ihp-sg13g2
rm -rf "$run"; mkdir -p "$run"
"$py" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$gds" --topcell="$top" --run_dir="$run" --no_density >"$run/run_drc.log" 2>&1
rc=$?
dbs=$(ls "$run"/*.lyrdb 2>/dev/null)
if [ -z "$dbs" ]; then
    echo "drc: no result database (run_drc.py exit $rc); see $run/run_drc.log" >&2
    tail -20 "$run/run_drc.log" >&2
    exit 2
fi
# judging (per-rule counts, exit 1 on any violation, 2 on an unreadable database): verify/drc_count.py
python3 "$(dirname "$0")/drc_count.py" "$top" $dbs
