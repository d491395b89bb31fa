# senrec: Magic extraction of one cell with parasitic capacitance (coupling and to substrate).
# Run by scripts/extract.sh:  magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl
# Environment: SENREC_GDS (input), SENREC_CELL (top cell), SENREC_OUT (folder for .ext/.spice).
set gds  $env(SENREC_GDS)
set cell $env(SENREC_CELL)
set out  $env(SENREC_OUT)
cd $out
gds read $gds
load $cell
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $out/$cell.pex.tmp
quit -noprompt
