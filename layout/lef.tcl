# LEF abstract of one drawn block: magic -dnull -noconsole -rcfile <kit magicrc> layout/lef.tcl, with CELL, GDS and
# LEF in the environment. Every label becomes a port, and -hide covers the rest of the metal with obstructions.
gds read $::env(GDS)
load $::env(CELL)
select top cell
port makeall
lef write $::env(LEF) -hide
quit -noprompt
