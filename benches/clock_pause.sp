kanboost clock pause with EN high
* ----------------------------------------------------------------------------
* clock_pause.sp         park on a lost clock and restart from zero
* ----------------------------------------------------------------------------

.include steady.spice
.include ../build/save/macro.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2
.param gain=4.76

* ---- clock pause -----------------------------------------------------------
* The preset macro runs for 12 cycles, misses one CLK pulse (shorter than
* the clock-loss time-out, so it resumes unparked), runs 12 more cycles, then
* CLK stops low for 10 us and runs again for 56 cycles, long enough for the
* gate clocks to come up on the still charged chain.
Vtick  tick    0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Vgate  gate    0 pwl(0 1 2.99u 1 3u 0 3.19u 0 3.2u 1 6.39u 1 6.4u 0 16.39u 0 16.4u 1)
Bclk   clk_src 0 v=v(tick)*v(gate)
Bload  vout 0 i=5u*(1-exp(-max(v(vout),0)/0.05))

.control
set num_threads=1
tran 1n 30.4u 0 10n

* ---- park during the pause and amplitude after it --------------------------
let vsup = v(vdd)[length(time) - 1]
meas tran park_during find v(xmacro.park) at=16.3u
meas tran rail_during find v(xmacro.rail) at=16.3u
meas tran cka_after max v(xmacro.cka) from=16.4u to=18.4u
meas tran ckb_after max v(xmacro.ckb) from=16.4u to=18.4u
let parked_in_pause = 0
if park_during > vsup / 2
  let parked_in_pause = 1
end
let rail_in_pause_ratio = rail_during / vsup
let ck_restart_ratio = max(cka_after, ckb_after) / vsup
echo "parked_in_pause = $&parked_in_pause"
echo "rail_in_pause_ratio = $&rail_in_pause_ratio"
echo "ck_restart_ratio = $&ck_restart_ratio"
write pause.raw
.endc

.end
