vco24_bias turn-off, core held still, 3 us after bias_en falls
* ----------------------------------------------------------------------------
* turnoff.sp   device voltages after bias_en falls
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2
.param band=0 vtune=0.6

* ---------------------------------------------------------------- supplies
vdd       vdd_s     0         {vdd}
rdd       vdd_s     vdd       0.5
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- enable and tuning
ven       en_s      0         pwl(0 0 1n 0 1.05n {vdd_dig} 41n {vdd_dig} 41.05n 0)
ren       en_s      bias_en   50
vtune     vtune_s   0         {vtune}
rtune     vtune_s   vtune     100
vband     band_s    0         {band*vdd_dig}
rband     band_s    band_q    50

* ---------------------------------------------------------------- circuit
* No start-up noise, so the core stays at its operating point and the
* step can grow to 20 ps. The turn-off is slow against the oscillation.
xbias vdd 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

.save v(vb1) v(vb2) v(casc_p) v(casc_n) v(emit_p) v(emit_n) v(out_p) v(out_n)
+ v(xbias.xnode) v(xbias.replica_e) v(xbias.tap)
.option klu
.control
set num_threads=1
tran 1p 3041n 0 20p

* ---------------------------------------------------------------- device voltages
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
let helper = v(vb2) - v(vb1)
meas tran helper_off max helper from=41n
meas tran helper_peak_at max_at helper from=41n
meas tran vb1_end find v(vb1) at=3041n
meas tran vb2_end find v(vb2) at=3041n
meas tran tap_end find v(xbias.tap) at=3041n
meas tran vb1_off find v(vb1) at=141n
meas tran vb2_off find v(vb2) at=141n
let helper_peak_ns = (helper_peak_at - 41n)*1e9

print vce_helper helper_off helper_peak_ns vce_replica vce_q1 vce_q2
print vb1_off vb2_off vb1_end vb2_end tap_end
.endc
.end
