# sawdem_compdac layout run

drc off
source layout/sawdem_compdac.tcl
sawdem_compdac::draw

# write the cell and its kit devices
file mkdir build/layout
cd build/layout
select top cell
catch {cellname delete (UNNAMED)}
writeall force
gds write sawdem_compdac.gds
puts "sawdem_compdac: bounding box [box values] (internal units)"
puts "sawdem_compdac pins: $sawdem_compdac::pins"
quit -noprompt
