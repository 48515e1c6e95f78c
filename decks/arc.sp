* {cell}: delay and slew of every arc, fresh and aged, {kit} {corner}
* Written by husk from decks/arc.sp. One session: {points} POINT lines, {caps} CAP lines.
* Driver: {driver}. Delay at {vin_pct}% in / {vout_pct}% out; slew {slew_lo_pct}-{slew_hi_pct}% / derate {derate}.
.lib "{models}" {process}
.include "{netlist}"
.temp {temp}

* the cell, every pMOS gate behind V<dev>_nbti (0 V here; altered at each stress point)
xdut {nodes} {cell}
vvpwr vpwr 0 {vdd}
{inputs}
cload {output} 0 1f

.control
set num_threads=1
{arcs}
{pin_caps}
quit
.endc
.end

*@arc: one per (timing arc, side state, output edge)
* {arc} {out_edge}: {related} {in_edge}, {sense}, side state {state}
{side_state}
{stress}

*@stress: one per stress point, with the blocks of slews and loads it runs
* stress: alpha {alpha}, age {age_s} s (x = {x}): {shifts}
{dvth_alters}
{blocks}

*@block: one product of slews and loads; the whole grid is one block
foreach slew {slews}
  foreach load {loads}
    let ramp = $slew * {ramp_per_slew}
    let t1 = {t0} + ramp
    alter v{related} pwl = [ 0 {v_from} {t0} {v_from} $&t1 {v_to} ]
    alter cload $load
    * window from the expected output time; doubled at most 4 times while the output has not crossed
    let window = {w0} + {w_per_farad} * $load
    let tstop = t1 + window
    * step limit: 0.3% of the worst point of o21ai_2 against a 400-step run, at a quarter of the CPU
    let tmax = (ramp + window) / 200
    let tries = 0
    while tries < 5
      tran $&tmax $&tstop 0 $&tmax
      let vend = v({output})[length(v({output})) - 1]
      if vend {past} {v_far}
        break
      end
      destroy all
      let tstop = {t0} + 2 * (tstop - {t0})
      let tries = tries + 1
    end
    meas tran delay trig v({related}) val={vin_th} {in_edge}=1 targ v({output}) val={vout_th} {out_edge}=1
    meas tran tslew trig v({output}) val={v_slew_from} {out_edge}=1 targ v({output}) val={v_slew_to} {out_edge}=1
    let oslew = tslew / {derate}
    echo "POINT {arc} {out_edge} {sense} {state} {group} {alpha} {age_s} $slew $load tries=$&tries delay=$&delay slew=$&oslew"
    destroy all
  end
end

*@cap: pin capacitance, charge over swing, one per (input pin, edge)
* {pin_name} {in_edge}: side state {state}, slew {slew} s, load {load} F
{side_state}
alter v{pin} pwl = [ 0 {v_from} {t0} {v_from} {t1} {v_to} ]
alter cload {load}
tran {tmax} {tstop} 0 {tmax}
meas tran charge integ i(v{pin}) from=0 to={tstop}
let cpin = abs(charge) / {vdd}
echo "CAP {pin_name} {in_edge} {state} cap=$&cpin"
destroy all
