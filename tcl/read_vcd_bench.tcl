# OpenSTA's VCD reader on the FIR
# The caller sets lib, netlist, top, period (ns), vcd and scope.

# Link the mapped netlist and read the activity
read_liberty $lib
read_verilog $netlist
link_design $top
create_clock -name clk -period $period [get_ports clk]
read_vcd -scope $scope $vcd
report_activity_annotation
