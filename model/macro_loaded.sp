kanboost whole macro into 50 pF and 5 uA, read once settled for the model
* ----------------------------------------------------------------------------
* macro_loaded.sp        loaded output mean of the transistor macro
* ----------------------------------------------------------------------------

* model_bench.py puts the corner's header and cells in front of this deck.
* The preset macro, its sources and settings are those of the steady benches.
.include ../benches/steady.spice

.param gain=4.76

Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)

* 5 uA sink with the compliance of a real current source
Bload  vout 0 i=5u*(1-exp(-max(v(vout),0)/0.05))

.control
set num_threads=1

* ---- run until settled -----------------------------------------------------
* As benches/steady_loaded.sp: a stop every 20 cycles from cycle 80 on, the
* end once the mean VOUT of the last 20 cycles is within 5 mV of the 20
* before, by cycle 160 at the latest. The mean is printed as well as the
* least value, because the model has no ripple.
let window = 5u
let settled = 0
let reached = 0
stop when time > 20u
tran 1n 40u 0 10n
while settled = 0
  let tnow = time[length(time) - 1]
  if tnow <= reached
    echo "macro_loaded: error, the run made no progress past $&tnow s"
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
    echo "macro_loaded: error, a measure failed at $&tnow s"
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

if settled = 1
  let cycles_run = reached / 250n
  echo "drift_mv = $&drift_mv"
  echo "cycles_run = $&cycles_run"
  let vout_mean_v = v_last
  echo "vout_mean_v = $&vout_mean_v"
  let vout_min_v = v_least
  echo "vout_min_v = $&vout_min_v"
else
  echo "macro_loaded: error, VOUT did not settle within 5 mV by cycle 160"
end
.endc

.end
