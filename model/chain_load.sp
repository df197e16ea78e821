kanboost four pump stages with bench clocks at one load, read once settled
* ----------------------------------------------------------------------------
* chain_load.sp          pump output level at one load for the model fit
* ----------------------------------------------------------------------------

* model_bench.py puts the corner's header and cells in front of this deck
* and sets iload. Nothing here runs at a corner of its own.
.param iload=5u
.param period=250n

* ---- supply and clocks -----------------------------------------------------
* As benches/stage_chain.sp: GPB rises, CKB rises, CKA falls, GPA falls,
* 2 ns apart, then the mirror.
Vgpb   gpb  0 pulse(0 {2 * vdd} 0 1n 1n 130n {period})
Vckb   ckb  0 pulse(0 {vdd} 2n 1n 1n 126n {period})
Vcka   cka  0 pulse({vdd} 0 4n 1n 1n 122n {period})
Vgpa   gpa  0 pulse({2 * vdd} 0 6n 1n 1n 118n {period})
Vin    vin  0 {vdd}

* ---- source resistance -----------------------------------------------------
Rin    vin  n0   20
Rcka1  cka  cka1 20
Rckb1  ckb  ckb1 20
Rgpa1  gpa  gpa1 20
Rgpb1  gpb  gpb1 20
Rcka2  cka  cka2 20
Rckb2  ckb  ckb2 20
Rgpa2  gpa  gpa2 20
Rgpb2  gpb  gpb2 20
Rcka3  cka  cka3 20
Rckb3  ckb  ckb3 20
Rgpa3  gpa  gpa3 20
Rgpb3  gpb  gpb3 20
Rcka4  cka  cka4 20
Rckb4  ckb  ckb4 20
Rgpa4  gpa  gpa4 20
Rgpb4  gpb  gpb4 20

* ---- stages ----------------------------------------------------------------
x1     n0   n1   cka1 ckb1 gpa1 gpb1 0 stage
x2     n1   n2   cka2 ckb2 gpa2 gpb2 0 stage
x3     n2   n3   cka3 ckb3 gpa3 gpb3 0 stage
x4     n3   vout cka4 ckb4 gpa4 gpb4 0 stage

* ---- load ------------------------------------------------------------------
* iload sink with the compliance of a real current source
Cload  vout 0 50p
Bload  vout 0 i={iload}*(1-exp(-max(v(vout),0)/0.05))

* ---- preset ----------------------------------------------------------------
* 4.76 VDD lies within 10% of the settled output at 2.5 and 10 uA at every
* corner. Every stage node starts at its stage input.
.param gain=4.76
.param rise={(gain - 1) * vdd / 4}
.ic v(vout)={gain * vdd}
.ic v(n0)={vdd} v(n1)={vdd + rise} v(n2)={vdd + 2 * rise} v(n3)={vdd + 3 * rise}
.ic v(x1.a)={vdd} v(x1.b)={vdd} v(x1.ga)={vdd} v(x1.gb)={vdd} v(x1.wa)={vdd} v(x1.wb)={vdd}
.ic v(x2.a)={vdd + rise} v(x2.b)={vdd + rise} v(x2.ga)={vdd + rise}
.ic v(x2.gb)={vdd + rise} v(x2.wa)={vdd + rise} v(x2.wb)={vdd + rise}
.ic v(x3.a)={vdd + 2 * rise} v(x3.b)={vdd + 2 * rise} v(x3.ga)={vdd + 2 * rise}
.ic v(x3.gb)={vdd + 2 * rise} v(x3.wa)={vdd + 2 * rise} v(x3.wb)={vdd + 2 * rise}
.ic v(x4.a)={vdd + 3 * rise} v(x4.b)={vdd + 3 * rise} v(x4.ga)={vdd + 3 * rise}
.ic v(x4.gb)={vdd + 3 * rise} v(x4.wa)={vdd + 3 * rise} v(x4.wb)={vdd + 3 * rise}

.save v(vout)
.option method=gear reltol=1e-4 abstol=1e-10 cshunt=1e-15 rshunt=1e10 itl4=100 trtol=20

.control
set num_threads=1

* ---- run until settled -----------------------------------------------------
* The run stops every 20 cycles from cycle 60 on and ends once the mean
* VOUT of the last 20 cycles is within 5 mV of the 20 before, by cycle 200
* at the latest. A failed measure keeps its old value, so each one starts
* at 0 and must come out positive.
let window = 5u
let settled = 0
let reached = 0
stop when time > 15u
tran 0.1n 50u 0 1n
while settled = 0
  let tnow = time[length(time) - 1]
  if tnow <= reached
    echo "chain_load: error, the run made no progress past $&tnow s"
    break
  end
  let reached = tnow
  let t_previous = tnow - 2 * window
  let t_last = tnow - window
  let v_previous = 0
  let v_last = 0
  meas tran v_previous avg v(vout) from=$&t_previous to=$&t_last
  meas tran v_last avg v(vout) from=$&t_last to=$&tnow
  if v_previous <= 0 | v_last <= 0
    echo "chain_load: error, a measure failed at $&tnow s"
    break
  end
  let drift_mv = (v_last - v_previous) * 1e3
  if abs(drift_mv) <= 5
    let settled = 1
  else
    if tnow >= 50u * 0.9999
      break
    end
    let next_stop = tnow + window
    delete all
    stop when time > $&next_stop
    resume
  end
end

if settled = 1
  let cycles_run = reached / 250n
  echo "drift_mv = $&drift_mv"
  echo "cycles_run = $&cycles_run"
  let vout_mean_v = v_last
  echo "vout_mean_v = $&vout_mean_v"
else
  echo "chain_load: error, VOUT did not settle within 5 mV by cycle 200"
end
.endc

.end
