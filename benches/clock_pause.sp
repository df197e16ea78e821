kanboost soft start after a clock pause
* ----------------------------------------------------------------------------
* clock_pause.sp        pump clock amplitude after CLK stops for 40 us
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/netlist/ckdrv.sub.spice
.include ../build/netlist/dbl.sub.spice

.param vdd=1.2

* ---- supply and bench sources ----------------------------------------------
* EN is high and the soft start open from the start. CLK runs for 20
* cycles, stops low for 40 us and then runs again.
Vdd    vdd     0 {vdd}
Vtick  tick    0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Vgate  gate    0 pwl(0 1 4.99u 1 5u 0 44.99u 0 45u 1)
Bclk   clk_src 0 v=v(tick)*v(gate)
Rclk   clk_src clk 100
Ven    en_src  0 {vdd}
Ren    en_src  en 1k

* ---- clock driver and doubler ----------------------------------------------
* CKA and CKB carry the four pump capacitors of their phase and their plate
* parasitics, GPA and GPB the four gate-coupling paths.
xck    clk en cka ckb ckda ckdb pda pdb vdd 0 ckdrv
xdbl   ckda ckdb pda pdb ckp ckpb gpa gpb vdd 0 dbl
Ccka   cka 0 49p
Cckb   ckb 0 49p
Cgpa   gpa 0 0.3p
Cgpb   gpb 0 0.3p

.ic v(xck.ramp)=0 v(xck.rail)={vdd}

.save v(cka) v(ckb) v(en) v(clk) v(xck.ramp)
.option method=gear reltol=1e-4 cshunt=1e-15 rshunt=1e10 itl4=100 trtol=20

.control
set num_threads=1
tran 1n 47u 0 10n
meas tran ramp_at_clock find v(xck.ramp) at=44.9u
meas tran cka_peak_v max v(cka) from=45u to=47u
.endc

.end
