* ----------------------------------------------------------------------------
* tmode_cosim.spice      test-mode logic in Icarus beside the macro
* ----------------------------------------------------------------------------
* tmode runs in Icarus beside the macro, armed by TM high at EN. The input
* bridges switch at VDD/2 with no unknown band, because an unknown CLK or EN
* edge reaches the synchronisers as an extra clock or a lost arming.
* ngspice cuts the truncation error tolerance to 1 wherever XSPICE devices
* are present, which nearly tripled the time points of the whole macro, so
* xtrtol keeps the tolerance of benches/settings.spice.
.option xtrtol=20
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
.save v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(pass)
