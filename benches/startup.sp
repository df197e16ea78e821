kanboost start-up from rest into 50 pF and 5 uA
* ----------------------------------------------------------------------------
* startup.sp             enable to steady state, trip and oxide stress
* ----------------------------------------------------------------------------
* tmode runs beside the macro and latches COUNT and PASS at the trip.

.include startup.spice
.include tmode_cosim.spice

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
