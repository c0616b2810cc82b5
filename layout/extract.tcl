# ----------------------------------------------------------------------------
# extract.tcl  Drawn core to SPICE, parallel fingers merged
# ----------------------------------------------------------------------------

# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#        layout/extract.tcl, with CELL, PORTS (the schematic's port order),
#        GDS and OUT set.

set cell $env(CELL)
gds read $env(GDS)
load $cell
select top cell

# capacitance to substrate and between nets, no resistance
extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice cthresh 0.01
ext2spice merge conservative
ext2spice format ngspice
ext2spice -o $env(OUT).raw

# Merged fingers carry m = n. The kit draws one mismatch sample per
# instance scaled by 1/sqrt(w*l*mult), so mult must be n too, or the merged
# device would mismatch as a single finger.
set in [open $env(OUT).raw]
set text [read $in]
close $in
regsub -all -line { M=([0-9]+)$} $text { mult=\1 m=\1} text
regsub -all {\m([aw])_(n?[0-9]+)_(n?[0-9]+)#} $text {n\1_\2_\3} text
regsub -line "^\\.subckt $cell .*$" $text ".subckt $cell $env(PORTS)" text
set out [open $env(OUT) w]
puts -nonewline $out $text
close $out
file delete $env(OUT).raw
quit -noprompt
