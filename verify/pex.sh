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
PEX_GDS=$(readlink -f "$gds") PEX_TOP=$top PEX_DIR=$(readlink -f "$dir") PEX_MODE=$mode \
    magic -dnull -noconsole -rcfile "$rc" "$(dirname "$0")/pex.tcl" </dev/null >"$dir/magic.log" 2>&1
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
