vco24_bias settling from bias_en, core starting from noise
* ----------------------------------------------------------------------------
* settle.sp   centre tap settling and HBT voltages from enable
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2
.param band=1 vtune=1.2 maxstep=0.48p
.csparam maxstep={maxstep}

* ---------------------------------------------------------------- supplies
vdd       vdd_s     0         {vdd}
rdd       vdd_s     vdd       0.5
vsbias    vdd       vdd_bias  0
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ---------------------------------------------------------------- enable and tuning
* The system bench's sequence: en low from t = 0, bias_en up 0.1 ns after
* the clock edge at 15 ns, and 80 ns of running.
ven       en_s      0         pwl(0 0 15.1n 0 15.15n {vdd_dig})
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
.include $ROOT/benches/startup_noise.inc
xnoise    tank_p    tank_n    startup_noise_14n

.save v(vb1) v(vb2) v(casc_p) v(casc_n) v(emit_p) v(emit_n) v(out_p) v(out_n)
+ v(xbias.xnode) v(xbias.replica_e) i(vsbias)
.option klu
.control
set num_threads=1
tran 0.1p 95.5n 0 $&maxstep

* ---------------------------------------------------------------- device voltages
let vce_helper = vecmax(v(vb2) - v(vb1))
let vce_replica = vecmax(v(xbias.xnode) - v(xbias.replica_e))
let vce_q1 = vecmax(v(casc_p) - v(emit_p))
if vecmax(v(casc_n) - v(emit_n)) > vce_q1
  let vce_q1 = vecmax(v(casc_n) - v(emit_n))
end
let vce_q2 = vecmax(v(out_p) - v(casc_p))
if vecmax(v(out_n) - v(casc_n)) > vce_q2
  let vce_q2 = vecmax(v(out_n) - v(casc_n))
end
let vce_peak_v = vce_q1
if vce_q2 > vce_peak_v
  let vce_peak_v = vce_q2
end
if vce_helper > vce_peak_v
  let vce_peak_v = vce_helper
end
if vce_replica > vce_peak_v
  let vce_peak_v = vce_replica
end

* ---------------------------------------------------------------- final values
meas tran vb1_final avg v(vb1) from=85.5n to=95.5n
meas tran vb2_final avg v(vb2) from=85.5n to=95.5n
meas tran bias_ia avg i(vsbias) from=85.5n to=95.5n
let vb1_v = vb1_final
let offset_v = vb2_final - vb1_final
let bias_ma = bias_ia*1e3

* ---------------------------------------------------------------- settling
* One-nanosecond window means, so the 2f0 ripple on the centre tap
* averages out. A settle time is the end of the last window outside its
* band, counted from the enable edge.
let vb1_settle_1mv_ns = 0
let vb1_settle_2mv_ns = 0
let vb1_settle_10mv_ns = 0
let vb2_settle_10mv_ns = 0
let vb1_peak_mv = -1e3
let k = 0
while k < 70
  let ta = 15.1n + k*1n
  let tb = ta + 1n
  meas tran w1 avg v(vb1) from=$&ta to=$&tb
  meas tran w2 avg v(vb2) from=$&ta to=$&tb
  let window_mv = (w1 - vb1_final)*1e3
  if window_mv > vb1_peak_mv
    let vb1_peak_mv = window_mv
  end
  if abs(window_mv) > 1
    let vb1_settle_1mv_ns = k + 1
  end
  if abs(window_mv) > 2
    let vb1_settle_2mv_ns = k + 1
  end
  if abs(window_mv) > 10
    let vb1_settle_10mv_ns = k + 1
  end
  if abs(w2 - vb2_final) > 10m
    let vb2_settle_10mv_ns = k + 1
  end
  let k = k + 1
end
meas tran vb1_at3 avg v(vb1) from=17.6n to=18.6n
meas tran vb1_at20 avg v(vb1) from=34.6n to=35.6n
let vb1_error_3ns_mv = (vb1_at3 - vb1_final)*1e3
let vb1_error_20ns_mv = (vb1_at20 - vb1_final)*1e3

print vb1_v offset_v bias_ma
print vb1_error_3ns_mv vb1_error_20ns_mv vb1_peak_mv
print vb1_settle_1mv_ns vb1_settle_2mv_ns vb1_settle_10mv_ns vb2_settle_10mv_ns
print vce_peak_v vce_helper vce_replica vce_q1 vce_q2
.endc
.end
