kanboost unloaded enable to steady state
* ----------------------------------------------------------------------------
* restart_enable.sp      oxide stress of an unloaded enable
* ----------------------------------------------------------------------------
* The restart bench runs this deck beside restart_reenable.sp, which
* disables the settled macro and re-enables it before the park.

.include ../netlist/kanboost.spice
.include ../netlist/det.spice
.include ../build/save/macro.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2

* ---- supply and bench sources ----------------------------------------------
* EN rises at 6 us, and the run ends 68 us (272 cycles) later, once the soft
* start has reached its target and the output has settled.
Vdd    vdd     0 pwl(0 0 2u {vdd})
Vclk   clk_src 0 pulse(0 {vdd} 3u 1n 1n 124n 250n)
Rclk   clk_src clk 100
Ven    en_src  0 pwl(0 0 6u 0 6.002u {vdd})
Ren    en_src  en 1k
Vref   ref_src 0 0.6
Rref   ref_src vref 10k
Cref   vref    0 2p

* ---- macro and load --------------------------------------------------------
* Unloaded: 50 pF and the divider only.
xmacro clk en vref vout trip vdd 0 kanboost
Cload  vout 0 50p
Ctrip  trip 0 5f

.save v(vdd) v(clk) v(en) v(vout) v(trip) v(xmacro.rail) v(xmacro.done)
.include settings.spice

.control
set num_threads=1
tran 1n 74u 0 10n
rusage totiter traniter tranpoints trancuriters tranrejected time

* ---- settled output --------------------------------------------------------
* The soft start has closed its bypass headers (DONE high) by the end.
let vhalf = v(vdd)[length(time) - 1] / 2
meas tran vout_settled avg v(vout) from=69u to=74u
meas tran done_end find v(xmacro.done) at=74u
echo "vout_settled_v = $&vout_settled"
let bypass_closed = 0
if done_end > vhalf
  let bypass_closed = 1
end
echo "enable_bypass_closed = $&bypass_closed"
write enable.raw
.endc

.end
