* {cell}: threshold shift of its pMOS under husk's NBTI sources, {kit} {corner}
* Written by husk vth-check from decks/pmos_vth.sp. A second simulation beside the arc decks:
* constant-current threshold, |Id| = {i_crit} A (100 nA x W/L of {device}); the output is held
* at 0 V, so |Vds| = {vdd} V and only the pMOS conducts. Expected shifts: {expected}.
.lib "{models}" {process}
.include "{fresh_netlist}"
.include "{aged_netlist_a}"
.include "{aged_netlist_b}"
.temp {temp}

* the same cell three times: fresh, and aged at two (alpha, age) points
xfresh {nodes_fresh} {cell}
xaged_a {nodes_a} {cell_a}
xaged_b {nodes_b} {cell_b}
vpwr_fresh pwr_fresh 0 {vdd}
vpwr_a pwr_a 0 {vdd}
vpwr_b pwr_b 0 {vdd}
vout_fresh out_fresh 0 0
vout_a out_a 0 0
vout_b out_b 0 0
vin in 0 0

.control
set num_threads=1
dc vin 0 {vdd} 0.2m
let id_fresh = abs(i(vpwr_fresh))
let id_a = abs(i(vpwr_a))
let id_b = abs(i(vpwr_b))
* the pMOS turns off as the gate rises: the drain current falls through i_crit once
meas dc vin_fresh find v(in) when id_fresh={i_crit} fall=1
meas dc vin_a find v(in) when id_a={i_crit} fall=1
meas dc vin_b find v(in) when id_b={i_crit} fall=1
let vth_fresh = {vdd} - vin_fresh
let vth_a = {vdd} - vin_a
let vth_b = {vdd} - vin_b
echo "VTH fresh=$&vth_fresh a=$&vth_a b=$&vth_b"
quit
.endc
.end
