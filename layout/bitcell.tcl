# Bitcell layout
source layout/include/sram6t.tcl

# Draw the cell
puts "bitcell: drawing"
start_cell bitcell
draw_6t 0

# Check and write
select top cell
drc style drc(full)
drc check
drc catchup
puts "bitcell: [drc listall count total] DRC errors in Magic's full rules"
save bitcell
gds write bitcell
puts "bitcell: wrote build/layout/bitcell.mag and build/layout/bitcell.gds"
quit -noprompt
