* sky130_fd_sc_hd__o21ai_2 B1->Y rise at held-out corner h3 of the default spec, in every side state
* h3 puts A1 at alpha 0.1 and A2 and B1 at 1.0 at the horizon, so with dVth_H = 50 mV the A1 pMOS
* (X3, X7) shift by 5 mV and the A2 (X5, X8) and B1 (X2, X10) pMOS by 50 mV. The shifts are set
* here by hand on the netlist whose sources husk writes at 0 V.
* hd's header: slew_derate_from_library 1.0, slew thresholds 20-80%, so index slew S is a straight
* ramp of S / 0.6 from 0 to 100%; delay at 50% in and out; transition 20-80% of Y over the derate.
* The last entry lies between the grid's points.
* Largest time step 2 ps. husk transition-check fills in the models and the netlist.
* judged: cell sky130_fd_sc_hd__o21ai_2 pin Y related B1 table rise_transition
.lib "{models}" tt
.include "{netlist}"
.temp 25

xdut a1 a2 b1 0 0 vpwr vpwr y sky130_fd_sc_hd__o21ai_2
vvpwr vpwr 0 1.8
va1 a1 0 1.8
va2 a2 0 0
vb1 b1 0 pwl(0 1.8 10p 1.8 166.5p 0)
cload y 0 5.58f

.control
set num_threads=1

* h3 shifts
alter v.xdut.vx3_nbti = 0.005
alter v.xdut.vx7_nbti = 0.005
alter v.xdut.vx5_nbti = 0.05
alter v.xdut.vx8_nbti = 0.05
alter v.xdut.vx2_nbti = 0.05
alter v.xdut.vx10_nbti = 0.05

* table entries: index slew (s) and load (F)
compose slews values 93.91p 212.1p 212.1p 479.1p 150p
compose loads values 5.58f 12.47f 20.17f 27.87f 7f
* side states (A1, A2): (1, 0), (0, 1), (1, 1)
compose a1_of values 1.8 0 1.8
compose a2_of values 0 1.8 1.8

let entry = 0
while entry < length(slews)
  let slew = slews[entry]
  let load = loads[entry]
  let t1 = 10p + slew / 0.6
  alter vb1 pwl = [ 0 1.8 10p 1.8 $&t1 0 ]
  alter cload $&load
  let state = 0
  while state < length(a1_of)
    let v1 = a1_of[state]
    let v2 = a2_of[state]
    alter va1 dc = $&v1
    alter va2 dc = $&v2
    let tstop = t1 + 2n
    tran 2p $&tstop 0 2p
    meas tran delay trig v(b1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
    meas tran t2080 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
    let transition = t2080 / 1.0
    echo "RUN slew=$&slew load=$&load delay=$&delay transition=$&transition A1=$&v1 A2=$&v2"
    destroy all
    let state = state + 1
  end
  let entry = entry + 1
end
quit
.endc
.end
