kanboost detector trip point, output ramp 3.4 to 3.8 V
* ----------------------------------------------------------------------------
* trip.sp                detector trip point and divider current
* ----------------------------------------------------------------------------

.include ../netlist/det.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* ---- supply and sources ----------------------------------------------------
* VOUT holds at 3.4 V for 10 us, then ramps at 0.01 V/us to 3.8 V at 50 us.
Vdd     vdd        0          {vdd}
Vref    ref_src    0          0.6
Rref    ref_src    vref       10k
Cref    vref       0          2p
Vout    out_src    0          pwl(0 3.4 10u 3.4 50u 3.8)
Rout    out_src    out_sense  1k
Vsense  out_sense  vout       0

* ---- detector and load -----------------------------------------------------
* TRIP drives the input of a unit inverter, sized as the kit's sg13g2_inv_1.
xdet    vout vref trip vdd 0 det
XMloadn load trip 0   0   sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMloadp load trip vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.save v(vdd) v(vout) v(trip) i(vsense)
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 50u 0 50n

* ---- measures --------------------------------------------------------------
* A failed measure keeps the value set before it, so each one starts at -1
* and is printed only when it was found. TRIP must be low before the ramp.
let vhalf = v(vdd)[length(time) - 1] / 2
let trip_before = -1
let t_trip = -1
let v_at_trip = -1
let t_36 = -1
let i_at_36 = -1
meas tran trip_before find v(trip) at=9.9u
meas tran t_trip when v(trip)=$&vhalf rise=1
meas tran t_36 when v(vout)=3.6 rise=1

if trip_before >= 0 and trip_before < vhalf and t_trip > 10u
  meas tran v_at_trip find v(vout) at=$&t_trip
  if v_at_trip > 0
    let vtrip_v = v_at_trip
    print vtrip_v
  end
end

if t_36 > 0
  meas tran i_at_36 find i(vsense) at=$&t_36
  if i_at_36 > 0
    let idiv_ua = i_at_36 * 1e6
    print idiv_ua
  end
end
.endc

.end
