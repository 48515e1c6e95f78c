* sky130_fd_sc_hdll__inv_1 A->Y rise at one table entry, driven by hand with an explicit 0.75 ramp
* The second computation for the driver and derate (architecture, section 8). hdll's header sets
* slew_derate_from_library 0.75 with 20-80% slew thresholds and no driver waveform, so the index
* slew S = 0.6641 ns is 0.75 x 0.6641 = 0.498075 ns between 20% and 80%: a straight ramp of
* 0.498075 / 0.6 = 0.830125 ns from 0 to 100%. The same entry with the derate left out (1.0:
* 1.106833 ns) and applied twice (0.5625: 0.622594 ns) shows that the check can tell them apart.
* Run by husk ramp-check, which fills in the models and the netlist; every other number is here.
* entry: cell sky130_fd_sc_hdll__inv_1 pin Y related A table cell_rise slew_ns 0.6641 load_pf 0.005341 tolerance_pct 1.5
.lib "{models}" tt
.include "{netlist}"
.temp 25

xdut a 0 0 vpwr vpwr y sky130_fd_sc_hdll__inv_1
vvpwr vpwr 0 1.8
* A falls from 1.8 V to 0 V over 0.830125 ns, after 10 ps at 1.8 V
va a 0 pwl(0 1.8 10p 1.8 840.125p 0)
cload y 0 5.341f

.control
set num_threads=1
tran 0.2p 3n 0 0.2p
meas tran delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo "VALUE derate_075=$&delay"
destroy all
* derate left out: 20-80% = S, 0-100% = 1.106833 ns
alter va pwl = [ 0 1.8 10p 1.8 1116.833p 0 ]
tran 0.2p 3n 0 0.2p
meas tran delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo "VALUE derate_100=$&delay"
destroy all
* derate applied twice: 20-80% = 0.5625 S, 0-100% = 0.622594 ns
alter va pwl = [ 0 1.8 10p 1.8 632.594p 0 ]
tran 0.2p 3n 0 0.2p
meas tran delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
echo "VALUE derate_05625=$&delay"
quit
.endc
.end
