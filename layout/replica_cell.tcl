# Replica cell layout
source layout/include/sram6t.tcl

# Draw the cell
puts "replica_cell: drawing"
start_cell replica_cell
draw_6t 1

# Check and write
select top cell
drc style drc(full)
drc check
drc catchup
puts "replica_cell: [drc listall count total] DRC errors in Magic's full rules"
save replica_cell
gds write replica_cell
puts "replica_cell: wrote build/layout/replica_cell.mag and build/layout/replica_cell.gds"
quit -noprompt
