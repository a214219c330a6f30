# LEF abstract of one drawn block: its ports become pins, the rest is covered
# A GDS written by Magic keeps its ports; in one written by KLayout every label of the top cell is a port.
set cell $env(CELL)
gds readonly true
gds read build/layout/$cell.gds
load $cell
select top cell
if {[port last] < 1} {
    port makeall
}
file mkdir build/views
lef write build/views/$cell.lef -hide
quit -noprompt
