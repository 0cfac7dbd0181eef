# Magic batch: draw one cell from its committed Tcl and write its GDS
set cell $env(CELL)
set root $env(ROOT)

source $root/layout/$cell.tcl
load $cell
select top cell
drc on
drc check
drc catchup
puts "magic drc $cell: [drc list count total] errors"
writeall force
gds write $root/build/gds/$cell.gds
quit -noprompt
