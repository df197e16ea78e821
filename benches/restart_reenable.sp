kanboost unloaded disable and early re-enable
* ----------------------------------------------------------------------------
* restart_reenable.sp    EN low and high again before the park, unloaded
* ----------------------------------------------------------------------------
* The restart bench runs this deck beside restart_enable.sp, which enables
* the unloaded macro from rest.

.include steady.spice
.include ../build/save/macro.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2
.param gain=4.94

* ---- disable and re-enable -------------------------------------------------
* The preset macro runs 8 cycles with EN high, then EN falls with the clock
* running. It rises again 14 cycles later, while the soft start is ramping
* its target down and before the park (about 35 cycles). Only the divider
* draws on the output. The run ends 82 cycles after EN rises.
.param en_off=2u en_on=5.5u
Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)

.save v(en) v(xmacro.rail) v(xmacro.park)

.control
set num_threads=1
tran 1n 26u 0 10n
rusage totiter traniter tranpoints tranrejected time

* ---- levels at the turning points ------------------------------------------
let vsup = v(vdd)[length(time) - 1]
let half = vsup / 2
meas tran vout_at_disable find v(vout) at=2u
meas tran rail_at_reenable find v(xmacro.rail) at=5.5u
meas tran park_peak max v(xmacro.park) from=2u to=26u
meas tran vout_final avg v(vout) from=21u to=26u
let rail_at_reenable_ratio = rail_at_reenable / vsup
echo "vout_at_disable_v = $&vout_at_disable"
echo "rail_at_reenable_ratio = $&rail_at_reenable_ratio"
let parked = 0
if park_peak > half
  let parked = 1
end
echo "reenable_parked = $&parked"
echo "final_vout_v = $&vout_final"
write reenable.raw
.endc

.end
