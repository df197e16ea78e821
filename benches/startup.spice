* ----------------------------------------------------------------------------
* startup.spice          macro and sources of the start-up run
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

