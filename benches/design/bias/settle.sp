vco24_bias settling from bias_en, loaded by the core
* ----------------------------------------------------------------------------
* settle.sp   bias settling after enable, core running
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2
.param band=0 vtune=0.6 maxstep=0.48p
.csparam maxstep={maxstep}

* ---------------------------------------------------------------- supplies
vdd       vdd_s     0         {vdd}
rdd       vdd_s     vdd       0.5
vsbias    vdd       vdd_bias  0
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- enable and tuning
* bias_en rises at 1 ns and falls at 41 ns, 50 ps edges through 50 ohm
ven       en_s      0         pwl(0 0 1n 0 1.05n {vdd_dig} 41n {vdd_dig} 41.05n 0)
ren       en_s      bias_en   50
vtune     vtune_s   0         {vtune}
rtune     vtune_s   vtune     100
vband     band_s    0         {band*vdd_dig}
rband     band_s    band_q    50

* ---------------------------------------------------------------- circuit
xbias vdd_bias 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

* ---------------------------------------------------------------- start-up noise
* The seeded tank noise of the system bench, from 1 ns before enable to
* 7 ns after it, so the core starts as it does in the macro.
.include $ROOT/benches/startup_noise.inc
xnoise    tank_p    tank_n    startup_noise_0n

.save v(vb1) v(vb2) v(bias_en) v(casc_p) v(casc_n) v(emit_p) v(emit_n) v(out_p) v(out_n)
+ v(xbias.xnode) v(xbias.replica_e) i(vsbias)
.option klu
.control
set num_threads=1
tran 0.1p 61n 0 $&maxstep

* ---------------------------------------------------------------- device voltages
* Peaks over the whole run, turn-off and the 20 ns after it included.
let vce_helper = vecmax(v(vb2) - v(vb1))
let vce_replica = vecmax(v(xbias.xnode) - v(xbias.replica_e))
let q1p = vecmax(v(casc_p) - v(emit_p))
let q1n = vecmax(v(casc_n) - v(emit_n))
let q2p = vecmax(v(out_p) - v(casc_p))
let q2n = vecmax(v(out_n) - v(casc_n))
let vce_q1 = q1p
if q1n > vce_q1
  let vce_q1 = q1n
end
let vce_q2 = q2p
if q2n > vce_q2
  let vce_q2 = q2n
end

* ---------------------------------------------------------------- final values
meas tran vb1_final avg v(vb1) from=30n to=40n
meas tran vb2_final avg v(vb2) from=30n to=40n
meas tran bias_ia avg i(vsbias) from=30n to=40n
let vb1_v = vb1_final
let offset_v = vb2_final - vb1_final
let bias_ma = bias_ia*1e3

* ---------------------------------------------------------------- settling
* One-nanosecond window means, so the 2f0 ripple on the centre tap
* averages out. A settle time is the end of the last window outside its
* band, counted from the enable edge.
let vb1_settle_1mv_ns = 0
let vb1_settle_10mv_ns = 0
let vb2_settle_10mv_ns = 0
let k = 0
while k < 30
  let ta = 1n + k*1n
  let tb = ta + 1n
  meas tran w1 avg v(vb1) from=$&ta to=$&tb
  meas tran w2 avg v(vb2) from=$&ta to=$&tb
  if abs(w1 - vb1_final) > 1m
    let vb1_settle_1mv_ns = (tb - 1n)*1e9
  end
  if abs(w1 - vb1_final) > 10m
    let vb1_settle_10mv_ns = (tb - 1n)*1e9
  end
  if abs(w2 - vb2_final) > 10m
    let vb2_settle_10mv_ns = (tb - 1n)*1e9
  end
  let k = k + 1
end
meas tran vb1_at3 avg v(vb1) from=3.5n to=4.5n
meas tran vb2_at3 avg v(vb2) from=3.5n to=4.5n
let vb1_error_3ns_mv = (vb1_at3 - vb1_final)*1e3
let vb2_error_3ns_mv = (vb2_at3 - vb2_final)*1e3
meas tran vb1_at15a avg v(vb1) from=15.5n to=16.5n
let vb1_error_15ns_mv = (vb1_at15a - vb1_final)*1e3

print vb1_v offset_v bias_ma
print vb1_error_3ns_mv vb2_error_3ns_mv vb1_error_15ns_mv
print vb1_settle_1mv_ns vb1_settle_10mv_ns vb2_settle_10mv_ns
print vce_helper vce_replica vce_q1 vce_q2
.endc
.end
