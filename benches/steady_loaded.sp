kanboost steady state into 50 pF and 5 uA
* ----------------------------------------------------------------------------
* steady_loaded.sp       loaded output and supply current, once settled
* ----------------------------------------------------------------------------
* steady_loaded, idd and the model bench share one run of this deck at each
* corner (spicerun.py --shared).

.include steady.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2
.param gain=4.76

Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)

* 5 uA sink with the compliance of a real current source
Bload  vout 0 i=5u*(1-exp(-max(v(vout),0)/0.05))

.control
set num_threads=1

* ---- run until settled -----------------------------------------------------
* The run stops every 20 cycles from cycle 80 on, and ends once the mean
* VOUT of the last 20 cycles is within 5 mV of the 20 before. At slow the
* drawn stages settle from the preset in about 150 cycles, so the run goes
* to cycle 160 at the latest. A failed measure keeps its old value, so each
* one starts at 0 and must come out positive.
let window = 5u
let settled = 0
let reached = 0
stop when time > 20u
tran 1n 40u 0 10n
while settled = 0
  let tnow = time[length(time) - 1]
  if tnow <= reached
    echo "steady_loaded: error, the run made no progress past $&tnow s"
    break
  end
  let reached = tnow
  let t_previous = tnow - 2 * window
  let t_last = tnow - window
  let v_previous = 0
  let v_last = 0
  let v_least = 0
  meas tran v_previous avg v(vout) from=$&t_previous to=$&t_last
  meas tran v_last avg v(vout) from=$&t_last to=$&tnow
  meas tran v_least min v(vout) from=$&t_last to=$&tnow
  if v_previous <= 0 | v_last <= 0 | v_least <= 0
    echo "steady_loaded: error, a measure failed at $&tnow s"
    break
  end
  let drift_mv = (v_last - v_previous) * 1e3
  if abs(drift_mv) <= 5
    let settled = 1
  else
    if tnow >= 40u * 0.9999
      break
    end
    let next_stop = tnow + window
    delete all
    stop when time > $&next_stop
    resume
  end
end

* ---- levels and supply current over the last 20 cycles ---------------------
if settled = 1
  let vsup = v(vdd)[length(time) - 1]
  let i_supply = 0
  meas tran i_supply avg i(vdd) from=$&t_last to=$&tnow
  let cycles_run = reached / 250n
  echo "drift_mv = $&drift_mv"
  echo "cycles_run = $&cycles_run"
  let vout_min_v = v_least
  echo "vout_min_v = $&vout_min_v"
  let vout_mean_v = v_last
  echo "vout_mean_v = $&vout_mean_v"
  if i_supply < 0
    let idd_ua = -i_supply * 1e6
    let efficiency = v_last * 5e-6 / (vsup * -i_supply)
    echo "idd_ua = $&idd_ua"
    echo "efficiency = $&efficiency"
  else
    echo "idd_ua void: the supply current measure failed"
  end
else
  echo "vout_min_v void: VOUT did not settle within 5 mV by cycle 160"
end
.endc

.end
