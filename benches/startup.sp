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

* ---- test mode -------------------------------------------------------------
* tmode runs in Icarus beside the macro, armed by TM high at EN. The input
* bridges switch at VDD/2 with no unknown band, because an unknown CLK or EN
* edge reaches the synchronisers as an extra clock or a lost arming.
Vtm    tm_src  0 {vdd}
Rtm    tm_src  tm 1k
Vrst   rst_src 0 pwl(0 0 4u 0 4.002u {vdd})
Rrst   rst_src rst_n 1k
.model tm_in    adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tm_out   dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
.model tm_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tmode.vvp"]
atm_in  [clk rst_n en tm trip] [d_clk d_rst d_en d_tm d_trip] tm_in
atmode  [d_clk d_rst d_en d_tm d_trip] [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass] tm_logic
atm_out [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_pass] [c7 c6 c5 c4 c3 c2 c1 c0 pass] tm_out

.save v(vdd) v(clk) v(en) v(vout) v(trip) i(vdd) v(xmacro.rail) v(xmacro.done)
.save v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(pass)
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

* ---- test mode -------------------------------------------------------------
* COUNT and PASS as latched at the end of the run, read as bits of 1 V.
let tm_count = -1
let tm_pass = -1
let tm_code = 128 * v(c7) + 64 * v(c6) + 32 * v(c5) + 16 * v(c4) + 8 * v(c3) + 4 * v(c2) + 2 * v(c1) + v(c0)
meas tran tm_count find tm_code at=76u
meas tran tm_pass find v(pass) at=76u
echo "tm_count = $&tm_count"
echo "tm_pass = $&tm_pass"

let bypass_closed = 0
if done_end > vhalf
  let bypass_closed = 1
end
echo "bypass_closed = $&bypass_closed"
write startup.raw
.endc

.end
