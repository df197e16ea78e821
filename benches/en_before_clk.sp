kanboost soft start with EN before CLK
* ----------------------------------------------------------------------------
* en_before_clk.sp       pump clock amplitude when CLK starts late
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/netlist/ckdrv.sub.spice
.include ../build/netlist/dbl.sub.spice

.param vdd=1.2

* ---- supply and bench sources ----------------------------------------------
* EN rises at 1 us and CLK only starts at 20 us.
Vdd    vdd     0 {vdd}
Vclk   clk_src 0 pulse(0 {vdd} 20u 1n 1n 124n 250n)
Rclk   clk_src clk 100
Ven    en_src  0 pwl(0 0 1u 0 1.002u {vdd})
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

.save v(cka) v(ckb) v(en) v(clk) v(xck.ramp)
.option method=gear reltol=1e-4 cshunt=1e-15 rshunt=1e10 itl4=100 trtol=20

.control
set num_threads=1
tran 1n 22u 0 10n
meas tran ramp_at_clock find v(xck.ramp) at=19.9u
meas tran cka_peak_v max v(cka) from=20u to=22u
.endc

.end
