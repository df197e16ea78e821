kanboost soft-start rail against clock cycles from enable
* ----------------------------------------------------------------------------
* softstart_law.sp       pump clock rail from enable for the model fit
* ----------------------------------------------------------------------------

* model_bench.py puts the corner's header and cells in front of this deck.
.param tck=250n
.param ten={4 * tck}

* ---- supply and ports ------------------------------------------------------
* In ckdrv, UP is EN through two inverters and PARK falls with EN once the
* clock runs, so both change at EN here. PHA and PHB stand for PDA and PDB,
* both high while parked and then alternating, each high in its own half
* cycle less the 5 ns gaps.
Vdd    vdd      0 {vdd}
Vcell  vdd      cell_vdd 0
Vpha   pha_clk  0 pulse(0 {vdd} 0 1n 1n {tck/2-5n} {tck})
Vphb   phb_clk  0 pulse(0 {vdd} {tck/2} 1n 1n {tck/2-5n} {tck})
Vpark  park_src 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0)
Vup    up_src   0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Bpha   pha_src  0 v=max(v(pha_clk), v(park_src))
Bphb   phb_src  0 v=max(v(phb_clk), v(park_src))
Rpha   pha_src  pha  1k
Rphb   phb_src  phb  1k
Rpark  park_src park 1k
Rup    up_src   up   1k

xss    pha phb up park rail raild done zero cell_vdd 0 softstart
Cdone  done 0 5f
Czero  zero 0 5f

* ---- rail load -------------------------------------------------------------
* The two pump clock drivers of ckdrv, each a 120 um PMOS with its well on
* VDD and a 60 um NMOS pull-up from RAIL beside it, and a 60 um NMOS
* pull-down. Each line carries the bottom-plate and wiring load of four
* stages (0.35 pF), and a sink of 10 uA stands for the pump charge. With
* the sink at 10 uA the block's rail follows the whole macro's start-up
* rail within 0.012 VDD at tt, and with 40 uA it sat 0.02 VDD lower.
Vdrva  drva_src 0 pulse({vdd} 0 {ten} 1n 1n {tck/2-1n} {tck})
Vdrvb  drvb_src 0 pulse(0 {vdd} {ten} 1n 1n {tck/2-1n} {tck})
Bupa   upa_src  0 v={vdd} - v(drva_src)
Bupb   upb_src  0 v={vdd} - v(drvb_src)
Rdrva  drva_src drva 1k
Rdrvb  drvb_src drvb 1k
Rupa   upa_src  upa  1k
Rupb   upb_src  upb  1k
XMpa   linea drva rail vdd sg13_lv_pmos w=120u l=0.13u ng=24 m=1
XMua   linea upa  rail 0   sg13_lv_nmos w=60u  l=0.13u ng=12 m=1
XMna   linea drva 0    0   sg13_lv_nmos w=60u  l=0.13u ng=12 m=1
XMpb   lineb drvb rail vdd sg13_lv_pmos w=120u l=0.13u ng=24 m=1
XMub   lineb upb  rail 0   sg13_lv_nmos w=60u  l=0.13u ng=12 m=1
XMnb   lineb drvb 0    0   sg13_lv_nmos w=60u  l=0.13u ng=12 m=1
Clinea linea 0 0.35p
Clineb lineb 0 0.35p
Bpump  rail 0 i=10u*(1-exp(-max(v(rail),0)/0.05))

* One doubler clock driver into 15 pF in series with 2 pF of doubler node
* and 60 kOhm, as in benches/softstart_ramp.sp.
Bdrvd  drvd_src 0 v={vdd} - v(drva_src)
Rdrvd  drvd_src drvd 1k
XMdbp  dline drvd raild vdd sg13_lv_pmos w=40u l=0.13u ng=8 m=1
XMdbn  dline drvd 0     0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
Cdbl   dline dnode 15p
Cdnode dnode 0 2p
Rdnode dnode 0 100k
Rloadd raild 0 60k

.save v(rail) v(up)
.option method=gear reltol=1e-4 abstol=1e-10 cshunt=1e-15 rshunt=1e10 itl4=100 trtol=20

.control
set num_threads=1
* EN after 4 cycles and 236 cycles on, past the bypass hand-over at every
* corner.
tran 1n 60u 0 2n
write softstart_law.raw
.endc

.end
