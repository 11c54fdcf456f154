#!/usr/bin/env bash
# Magic parasitic extraction with the kit's magicrc (see verify/pex.tcl).
#   verify/pex.sh <layout.gds> <topcell> <out.spice> [c|rc]
# Prints the device/parasitic counts of the extracted netlist; exits 1 on a tool failure.
set -u
gds=${1:?usage: verify/pex.sh <layout.gds> <topcell> <out.spice> [c|rc]}
top=${2:?topcell}
out=${3:?out.spice}
mode=${4:-rc}
: "${PDK_ROOT:?PDK_ROOT is not set}"
export PDK=ihp-sg13g2
dir=$(dirname "$out")/magic_$mode
rm -rf "$dir"; mkdir -p "$dir"
rc=$(readlink -f "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
# Magic breaks ties between equivalent node names by heap-pointer order: the same GDS gave nets other names
# (the same circuit, names permuted) in about one run of six, and with another environment or path every
# time, which the stamps of reports/tag_pex_point.json (and the settled states keyed by node name) see.
# So Magic runs in a fixed frame: address-space randomisation off (setarch -R), an empty environment but
# for fixed-length values, and a fixed work folder holding a copy of the GDS (one extraction at a time:
# flock); twelve runs from different callers, paths and environments then agreed.
work=/tmp/stagerect_pex_$(id -u)
adir=$(readlink -f "$dir")
mkdir -p "$work"
norand=()
if setarch "$(uname -m)" -R true 2>/dev/null; then norand=(setarch "$(uname -m)" -R); fi
(
    flock 9
    rm -rf "$work/run"; mkdir -p "$work/run"
    cp "$gds" "$work/run/in.gds"
    cp "$(dirname "$0")/pex.tcl" "$work/run/pex.tcl"
    cd "$work/run" && env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/nonexistent PDK_ROOT="$PDK_ROOT" PDK=ihp-sg13g2 \
        PEX_GDS=in.gds PEX_TOP="$top" PEX_DIR=. PEX_MODE="$mode" \
        "${norand[@]}" magic -dnull -noconsole -rcfile "$rc" pex.tcl \
        </dev/null >magic.log 2>&1
    rm -f in.gds pex.tcl
    cp -r . "$adir/"
) 9>"$work/lock"
if [ ! -s "$dir/$top.spice" ]; then
    echo "pex: magic wrote no netlist; see $dir/magic.log" >&2
    tail -20 "$dir/magic.log" >&2
    exit 1
fi
cp "$dir/$top.spice" "$out"
awk '
     /^\.[sS][uU][bB][cC][kK][tT]/ {print "pex ports:", $0}
     /^[xX]/ {m=$NF; for(i=2;i<=NF;i++) if ($i !~ /=/) m=$i; n[m]++}
     /^[cC]/ {nc++} /^[rR]/ {nr++} /^[dD]/ {nd++}
     END {for (k in n) printf "pex  %-14s %d\n", k, n[k];
          printf "pex  C %d  R %d  D %d\n", nc, nr, nd}' "$out"
echo "pex $top ($mode): $out"
