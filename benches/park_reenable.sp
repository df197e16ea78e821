kanboost re-enable from park with the output charged
* ----------------------------------------------------------------------------
* park_reenable.sp       EN low to park, then EN high from park
* ----------------------------------------------------------------------------

.include steady.spice
.include ../build/save/macro.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2
.param gain=4.76

* ---- disable and re-enable -------------------------------------------------
* The preset macro runs 8 cycles with EN high, then EN falls with the clock
* running and the 5 uA load on. The macro parks within 36 cycles at every
* corner, and EN rises again at 14 us, after at least 12 cycles in park,
* while the output is still charged. The run goes on 56 cycles from there.
* The disable rows are read up to 14 us (startup_post.py --until).
.param en_off=2u en_on=14u
Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Bload  vout 0 i=5u*(1-exp(-max(v(vout),0)/0.05))

.save v(xmacro.park) v(xmacro.zero)

.control
set num_threads=1
tran 1n 28u 0 10n

* ---- park after EN falls ---------------------------------------------------
let vsup = v(vdd)[length(time) - 1]
let half = vsup / 2
let park_at = 0
meas tran park_at when v(xmacro.park)=$&half rise=1
let parked_after_disable = 0
let park_cycles = 0
if park_at > 2u
  if park_at < 14u
    let parked_after_disable = 1
    let park_cycles = (park_at - 2u) / 250n
  end
end
let rail_end = 1
let raild_end = 1
meas tran rail_end find v(xmacro.rail) at=13.9u
meas tran raild_end find v(xmacro.raild) at=13.9u
let rail_parked_ratio = max(rail_end, raild_end) / vsup
echo "parked_after_disable = $&parked_after_disable"
echo "park_cycles = $&park_cycles"
echo "rail_parked_ratio = $&rail_parked_ratio"

* ---- park before and after EN rises ----------------------------------------
let park_before = 0
let park_after = 1
let vout_reenable = 0
let vout_least = 0
meas tran park_before find v(xmacro.park) at=13.9u
meas tran park_after find v(xmacro.park) at=27.9u
meas tran vout_reenable find v(vout) at=14u
meas tran vout_least min v(vout) from=14u to=28u
let parked_before_enable = 0
if park_before > half
  let parked_before_enable = 1
end
let running_after_enable = 0
if park_after < half
  let running_after_enable = 1
end
echo "parked_before_enable = $&parked_before_enable"
echo "running_after_enable = $&running_after_enable"
echo "vout_at_enable_v = $&vout_reenable"
echo "vout_least_after_enable_v = $&vout_least"
write reenable.raw
.endc

.end
