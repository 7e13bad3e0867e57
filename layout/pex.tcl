# jindamp pex: one drawn block's netlist with its wiring's capacitance, every finger an instance (layout/merge.py joins them)
if {[catch {

crashbackups stop
drc off
set cell $env(CELL)
gds read $env(GDS)
load $cell
select top cell
expand

extract do local
extract do aliases
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.fingers.spice
} err]} {
    puts stderr "pex.tcl: $err"
    exit 1
}
quit -noprompt
