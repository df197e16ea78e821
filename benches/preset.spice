* ----------------------------------------------------------------------------
* preset.spice           preset macro, without integration settings
* ----------------------------------------------------------------------------

.include ../netlist/kanboost.spice
.include ../netlist/det.spice

* ---- supply and bench sources ----------------------------------------------
* The including deck drives clk_src. EN stays high unless the including
* deck sets en_off after this file, which it then falls at, and rises
* again at en_on if that is set too.
.param en_off=1 en_on=2
Vdd    vdd     0 {vdd}
Rclk   clk_src clk 100
Ven    en_src  0 pwl(0 {vdd} {en_off} {vdd} {en_off + 2n} 0 {en_on} 0 {en_on + 2n} {vdd})
Ren    en_src  en 1k
Vref   ref_src 0 0.6
Rref   ref_src vref 10k
Cref   vref    0 2p

* ---- macro -----------------------------------------------------------------
xmacro clk en vref vout trip vdd 0 kanboost
Cload  vout 0 50p
Ctrip  trip 0 5f

* ---- preset ----------------------------------------------------------------
* The including deck sets gain, the expected VOUT over VDD. Every stage
* node starts at its stage input, which is where the low phase leaves it,
* and the soft start starts at its settled target with both bypass headers
* closed.
.param rise={(gain - 1) * vdd / 4}
* The presets hold through the operating point, which then starts the
* transient. With uic instead, each capacitor started at the difference of
* its preset nodes and the stage nodes came up far from their presets.
.ic v(vout)={gain * vdd}
.ic v(xmacro.n1)={vdd + rise} v(xmacro.n2)={vdd + 2 * rise} v(xmacro.n3)={vdd + 3 * rise}
.ic v(xmacro.xst1.a)={vdd} v(xmacro.xst1.b)={vdd} v(xmacro.xst1.ga)={vdd} v(xmacro.xst1.gb)={vdd}
.ic v(xmacro.xst1.wa)={vdd} v(xmacro.xst1.wb)={vdd}
.ic v(xmacro.xst2.a)={vdd + rise} v(xmacro.xst2.b)={vdd + rise} v(xmacro.xst2.ga)={vdd + rise}
.ic v(xmacro.xst2.gb)={vdd + rise} v(xmacro.xst2.wa)={vdd + rise} v(xmacro.xst2.wb)={vdd + rise}
.ic v(xmacro.xst3.a)={vdd + 2 * rise} v(xmacro.xst3.b)={vdd + 2 * rise} v(xmacro.xst3.ga)={vdd + 2 * rise}
.ic v(xmacro.xst3.gb)={vdd + 2 * rise} v(xmacro.xst3.wa)={vdd + 2 * rise} v(xmacro.xst3.wb)={vdd + 2 * rise}
.ic v(xmacro.xst4.a)={vdd + 3 * rise} v(xmacro.xst4.b)={vdd + 3 * rise} v(xmacro.xst4.ga)={vdd + 3 * rise}
.ic v(xmacro.xst4.gb)={vdd + 3 * rise} v(xmacro.xst4.wa)={vdd + 3 * rise} v(xmacro.xst4.wb)={vdd + 3 * rise}
.ic v(xmacro.ckp)={vdd} v(xmacro.ckpb)={vdd} v(xmacro.xdbl.aux_a)={vdd} v(xmacro.xdbl.aux_b)={vdd}
.ic v(xmacro.xss.target)={vdd / 3} v(xmacro.rail)={vdd} v(xmacro.raild)={vdd} v(xmacro.xck.live)={vdd}
.ic v(xmacro.xss.bypass_gate)=0 v(xmacro.xss.raild_gate)=0 v(xmacro.xss.gate)={vdd}
.ic v(xmacro.xdet.tap)={gain * vdd / 6}

.save v(vdd) v(vout) v(trip) i(vdd)
