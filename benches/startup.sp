kanboost start-up from rest, 50 pF at 5 uA then unloaded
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
* after 12 clock cycles at rest, and every run then lasts 320 cycles.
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
Vload  load_on 0 1
Bload  vout 0 i=5u*v(load_on)*(1-exp(-max(v(vout),0)/0.05))

.save v(vdd) v(clk) v(en) v(vout) v(trip) i(vdd)
* Trapezoidal integration rang point to point on the logic nodes of ckdrv,
* and gear at the default reltol stopped now and then with timestep too
* small, so gear runs at reltol 1e-4. Every node carries 1 fF of wiring and
* 10 GOhm of leakage to ground (cshunt, rshunt), and a time point may take
* 100 iterations. Without the leakage the preset operating point of the
* steady benches did not converge at the slow corner. The truncation error
* tolerance is relaxed (trtol 20), which took 30% fewer time points and moved
* the pump nodes by 1 mV in a 3 us trial. At the default abstol a run still
* stopped on the EN input node, whose only currents are gate currents, so
* abstol is 100 pA.
.option method=gear reltol=1e-4 abstol=1e-10 cshunt=1e-15 rshunt=1e10 itl4=100 trtol=20

.control
set num_threads=1

* ---- 5 uA run --------------------------------------------------------------
tran 1n 86u 0 10n
let vhalf = v(vdd)[length(time) - 1] / 2
meas tran t_enable when v(en)=$&vhalf rise=1
meas tran t_trip when v(trip)=$&vhalf rise=1 td=6u
meas tran v_rest avg v(vout) from=4.5u to=6u
meas tran v_final avg v(vout) from=81u to=86u
let v10 = v_rest + 0.1 * (v_final - v_rest)
let v90 = v_rest + 0.9 * (v_final - v_rest)
meas tran t10 when v(vout)=$&v10 rise=1 td=6u
meas tran t90 when v(vout)=$&v90 rise=1 td=6u
let trip_cycles = (t_trip - t_enable) * 4e6
let rise_us = (t90 - t10) * 1e6
echo "rest_vout_v = $&v_rest"
echo "loaded_final_v = $&v_final"
echo "rise_us = $&rise_us"
echo "trip_cycles = $&trip_cycles"
write startup_loaded.raw

* ---- unloaded run ----------------------------------------------------------
alter vload dc=0
tran 1n 86u 0 10n
meas tran v_open avg v(vout) from=81u to=86u
echo "unloaded_final_v = $&v_open"
write startup_unloaded.raw
.endc

.end
