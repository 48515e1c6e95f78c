* {kit} input pin capacitance against the delay of its own inv_1, {corner}
* Written by husk pin-cap-check from decks/pin_cap.sp. One session: {count} PINCAP lines.
* Every stage is {driver} (extracted, fresh) into an input pin of a cell, whose other inputs
* hold the side state of the characterisation's cap measurement and whose output carries the
* smallest table load, and further copies of the same driver into capacitors at {multiples}
* times the written capacitance of that pin and edge. The driver inputs are straight ramps of
* {ramp_rise} ps (rise) and {ramp_fall} ps (fall) from 0 to 100%, the characterisation's
* cap-measurement slew of {slew} ps. Delay: {vin_pct}% of the driver input to {vout_pct}% of its output.
.lib "{models}" {process}
{includes}
.temp {temp}

vvpwr vpwr 0 {vdd}
* A rising pin is a rising driver output, so its driver input falls.
vin_fall in_fall 0 pwl(0 {vdd} {t0} {vdd} {t_fall} 0)
vin_rise in_rise 0 pwl(0 0 {t0} 0 {t_rise} {vdd})

{stages}

.control
set num_threads=1
tran {tmax} {tstop} 0 {tmax}
{measures}
quit
.endc
.end

*@stage: one per (cell, input pin, edge of the pin)
* {tag}: {cell} {pin} {edge}, side state {state}, written {written} F
x{tag}_pin {driver_nodes} {driver}
x{tag}_dut {dut_nodes} {cell}
c{tag}_out {tag}_out 0 {load}
{capacitors}

*@capacitor: one per multiple of the written capacitance
x{tag}_c{index} {driver_nodes} {driver}
c{tag}_c{index} {tag}_c{index} 0 {value}

*@measure: one per stage
meas tran d{tag}_pin trig v({driver_in}) val={vin_th} {in_edge}=1 targ v({tag}_pin) val={vout_th} {edge}=1
{capacitor_measures}
echo "PINCAP {tag} pin=$&d{tag}_pin {capacitor_values}"

*@capacitor_measure: one per capacitor of a stage
meas tran d{tag}_c{index} trig v({driver_in}) val={vin_th} {in_edge}=1 targ v({tag}_c{index}) val={vout_th} {edge}=1
