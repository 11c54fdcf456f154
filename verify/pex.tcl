# Magic RC extraction of a generated layout (run by verify/pex.sh, which sets the environment):
#   PEX_GDS  input GDS          PEX_TOP  top cell        PEX_DIR  output dir (cwd of magic)
#   PEX_MODE c  (C only: extract all; ext2spice cthresh 0)
#            rc (plus extract do resistance; extresist all; ext2spice extresist on)
# Writes $PEX_DIR/$PEX_TOP.spice (renamed by pex.sh). Ports are labels on pin shapes (x/2).
set gds  $env(PEX_GDS)
set top  $env(PEX_TOP)
set mode $env(PEX_MODE)
cd $env(PEX_DIR)
gds read $gds
load $top
# flatten so that parasitics and extresist see the whole layout as one cell
flatten ${top}_flat
load ${top}_flat
cellname delete $top
cellname rename ${top}_flat $top
select top cell
extract path .
extract do local
extract do capacitance
extract do coupling
extract do adjust
extract do unique
if {$mode eq "rc"} {
    extract do resistance
}
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
if {$mode eq "rc"} {
    extresist tolerance 10
    extresist all
    ext2spice extresist on
}
ext2spice -o $top.spice
puts "pex: wrote [pwd]/$top.spice"
quit -noprompt
