# Merged extraction of the delay segment, capacitance only
# Run from the repository root after layout/seg.tcl has written build/gds/seg.gds:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# Each group of parallel devices comes out once with M=, which layout/set_mult.py
# turns into the kit's mult so that mismatch scales with the whole group's area.

crashbackups stop
drc off
file mkdir build/pex
cd build/pex
gds read ../gds/seg.gds
load seg
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice cthresh 0
ext2spice -d -o seg.magic.spice
quit -noprompt
