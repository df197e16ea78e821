kanboost start-up from rest into 50 pF and 5 uA
* ----------------------------------------------------------------------------
* startup.sp             enable to steady state, trip and oxide stress
* ----------------------------------------------------------------------------

.include ../netlist/kanboost.spice
.include ../netlist/det.spice
.include ../build/save/macro.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2

* ---- supply and bench sources ----------------------------------------------
* The supply ramps up first and the clock starts at 3 us. EN rises at 6 us,
* after 12 clock cycles at rest.
Vdd    vdd     0 pwl(0 0 2u {vdd})
Vclk   clk_src 0 pulse(0 {vdd} 3u 1n 1n 124n 250n)
Rclk   clk_src clk 100
Ven    en_src  0 pwl(0 0 6u 0 6.002u {vdd})
Ren    en_src  en 1k
Vref   ref_src 0 0.6
Rref   ref_src vref 10k
Cref   vref    0 2p

* ---- macro and load --------------------------------------------------------
xmacro clk en vref vout trip vdd 0 kanboost
Cload  vout 0 50p
Ctrip  trip 0 5f

* The 5 uA sink has the compliance of a real current source: it fades out
* below about 0.2 V instead of pulling the resting output negative.
Bload  vout 0 i=5u*(1-exp(-max(v(vout),0)/0.05))

.save v(vdd) v(clk) v(en) v(vout) v(trip) i(vdd) v(xmacro.rail) v(xmacro.done)
.include settings.spice

.control
set num_threads=1
tran 1n 76u 0 10n
rusage totiter traniter tranpoints trancuriters tranrejected time

* ---- rise and trip ---------------------------------------------------------
* A failed measure keeps the value set before it, so each starts at -1 and
* is printed only when found.
let vhalf = v(vdd)[length(time) - 1] / 2
let t_enable = -1
let t_trip = -1
let t10 = -1
let t90 = -1
meas tran t_enable when v(en)=$&vhalf rise=1
meas tran t_trip when v(trip)=$&vhalf rise=1 td=6u
meas tran v_rest avg v(vout) from=4.5u to=6u
meas tran v_final avg v(vout) from=71u to=76u
meas tran done_end find v(xmacro.done) at=76u
let v10 = v_rest + 0.1 * (v_final - v_rest)
let v90 = v_rest + 0.9 * (v_final - v_rest)
meas tran t10 when v(vout)=$&v10 rise=1 td=6u
meas tran t90 when v(vout)=$&v90 rise=1 td=6u
echo "rest_vout_v = $&v_rest"
echo "final_vout_v = $&v_final"
if t_enable > 0 and t10 > t_enable and t90 > t10
  let rise_us = (t90 - t10) * 1e6
  echo "rise_us = $&rise_us"
end
if t_enable > 0 and t_trip > t_enable
  let trip_cycles = (t_trip - t_enable) * 4e6
  echo "trip_cycles = $&trip_cycles"
end
let bypass_closed = 0
if done_end > vhalf
  let bypass_closed = 1
end
echo "bypass_closed = $&bypass_closed"
write startup.raw
.endc

.end
