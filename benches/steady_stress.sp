kanboost steady-state stress, unloaded, with no shunt elements
* ----------------------------------------------------------------------------
* steady_stress.sp       oxide stress over 40 cycles of unloaded steady state
* ----------------------------------------------------------------------------

.include preset.spice
.include ../build/save/macro.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

.param vdd=1.2
.param gain=4.94

* ---- integration settings --------------------------------------------------
* As settings.spice, but without cshunt and rshunt. A floating node of the
* extracted cells is about 1 fF, and 1 fF and 10 GOhm more would halve what
* couples onto it and pull its level down. At slow the operating point does
* not converge without rshunt, so the bench runs at fast.
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 itl4=100 trtol=20 klu

* ---- run -------------------------------------------------------------------
* The preset macro runs 80 cycles with 50 pF and the divider on VOUT, and
* the stress is read over the last 40 (startup_post.py --from). Without the
* keeper pull-ups the doubler's keeper nodes had settled by then.
Vclk   clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)

.control
set num_threads=1
tran 1n 20u 0 10n
rusage totiter traniter tranpoints tranrejected time
write steady.raw
.endc

.end
