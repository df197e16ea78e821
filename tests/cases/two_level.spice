* two_level.spice       nested cells for the stress measurement tests
.subckt leaf in out gp
xm1 out g in in sg13_lv_pmos w=1u l=0.13u ng=1
xm2 out gp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xc1 gp g cap_cmim w=5u l=5u
.ends leaf
.subckt pair in out gp
xa in mid gp leaf
xb mid out gp leaf
.ends pair
xtop vin vout gpin pair
