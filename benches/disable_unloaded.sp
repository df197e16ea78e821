kanboost disable into park with the output unloaded
* ----------------------------------------------------------------------------
* disable_unloaded.sp    EN low to park with 50 pF and the divider only
* ----------------------------------------------------------------------------

.include steady.spice
.include ../build/save/macro.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2
.param gain=4.94

* ---- disable ---------------------------------------------------------------
* The preset macro runs 8 cycles with EN high, then EN falls with the clock
* running. Only the divider draws on the output, so the chain is still
* charged when the macro parks. The run ends 72 cycles after EN falls.
.param en_off=2u
Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)

.save v(xmacro.park) v(xmacro.zero)

.control
set num_threads=1
tran 1n 20u 0 10n
rusage totiter traniter tranpoints tranrejected time

* ---- park and the levels it starts from ------------------------------------
let vsup = v(vdd)[length(time) - 1]
let half = vsup / 2
let park_at = 0
meas tran park_at when v(xmacro.park)=$&half rise=1
if park_at > 2u
  let cycles_to_park = (park_at - 2u) / 250n
  let before_park = park_at - 10n
  let rail_at_park = -1
  let vout_at_park = -1
  meas tran rail_at_park find v(xmacro.rail) at=$&before_park
  meas tran vout_at_park find v(vout) at=$&before_park
  echo "unloaded_parked = 1"
  echo "unloaded_park_cycles = $&cycles_to_park"
  if rail_at_park >= 0
    let rail_at_park_ratio = rail_at_park / vsup
    echo "rail_at_park_ratio = $&rail_at_park_ratio"
  end
  if vout_at_park >= 0
    echo "vout_at_park_v = $&vout_at_park"
  end
else
  echo "unloaded_parked = 0"
end
write disable.raw
.endc

.end
