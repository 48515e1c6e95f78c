# SAIF read-back
# The caller sets lib, netlist, top, saif and scope.

# Link the mapped netlist
read_liberty $lib
read_verilog $netlist
link_design $top

# Read the activity and list every pin's and port's annotation
read_saif -scope $scope $saif
foreach pin [get_pins *] {
  puts "activity pin [get_full_name $pin] [get_property $pin activity]"
}
foreach port [get_ports *] {
  puts "activity port [get_full_name $port] [get_property $port activity]"
}
puts "readback done"
