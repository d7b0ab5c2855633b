# lna_core wiring resistance in the kit's high-end style, for the cross-check of the listing

crashbackups stop
drc off
gds read ../lna_core.gds
if {[cellname list exists lna_core] eq 0} { puts "no cell lna_core in ../lna_core.gds"; quit -noprompt }
load lna_core
select top cell
expand

# resistance extraction, hrhc style
if {[catch {
extract style ngspice(hrhc)
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o lna_core_hrhc.spice
} problem]} { puts "Error: $problem" } else { puts "hrhc extraction written" }
quit -noprompt
