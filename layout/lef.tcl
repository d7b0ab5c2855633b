# LEF abstract of one drawn cell, read back from its GDS; every label is a pin
set top $env(CELL)
drc off
gds readonly true
gds read $env(GDS)
load $top
select top cell
port makeall
lef write $top -hide
puts "$top lef written"
quit -noprompt
