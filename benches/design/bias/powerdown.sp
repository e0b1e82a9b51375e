vco24_bias power-down hold, at rest and through a supply ramp
* ----------------------------------------------------------------------------
* powerdown.sp   held levels and HBT voltages with bias_en low
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.625 vdd_dig=1.32
.param ramp=1u
.csparam tstop={ramp+4u}

* ---------------------------------------------------------------- supplies
* Both supplies ramp from 0 V over ramp, then rest for 4 us. The held
* levels and currents are read over the last microsecond.
vdd       vdd_s     0         pwl(0 0 {ramp} {vdd})
rdd       vdd_s     vdd       0.5
vsbias    vdd       vdd_bias  0
vdig      vdig_s    0         pwl(0 0 {ramp} {vdd_dig})
rdig      vdig_s    vdd_dig   0.5

* ---------------------------------------------------------------- reference current
* The bench mirror keeps pushing towards the blocked pin.
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref_o    ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vsref     iref_o    iref      0

* ---------------------------------------------------------------- enable low, tuning
ven       en_s      0         0
ren       en_s      bias_en   50
vtune     vtune     0         0
vband     band_q    0         0

* ---------------------------------------------------------------- circuit
xbias vdd_bias 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

.save v(vb1) v(vb2) v(casc_p) v(casc_n) v(emit_p) v(emit_n) v(out_p) v(out_n) v(iref)
+ v(xbias.xnode) v(xbias.replica_e) v(xbias.base) v(xbias.tap) v(vdd) i(vsbias) i(vsref)
.control
set num_threads=1
tran 1n $&tstop 0 2n

* ---------------------------------------------------------------- HBT voltages
let q1p = vecmax(v(casc_p) - v(emit_p))
let q1n = vecmax(v(casc_n) - v(emit_n))
let q2p = vecmax(v(out_p) - v(casc_p))
let q2n = vecmax(v(out_n) - v(casc_n))
let vce_helper = vecmax(v(vb2) - v(vb1))
let vce_replica = vecmax(v(xbias.xnode) - v(xbias.replica_e))
let vbe_helper = vecmax(v(xbias.base) - v(vb1))
let vce_peak_v = q1p
if q1n > vce_peak_v
  let vce_peak_v = q1n
end
if q2p > vce_peak_v
  let vce_peak_v = q2p
end
if q2n > vce_peak_v
  let vce_peak_v = q2n
end
if vce_helper > vce_peak_v
  let vce_peak_v = vce_helper
end
if vce_replica > vce_peak_v
  let vce_peak_v = vce_replica
end
let vce_q1 = q1p
if q1n > vce_q1
  let vce_q1 = q1n
end
let vce_q2 = q2p
if q2n > vce_q2
  let vce_q2 = q2n
end

* ---------------------------------------------------------------- held levels
let ta = tstop - 1u
meas tran vb1_pd_v   avg v(vb1)          from=$&ta to=$&tstop
meas tran vb2_pd_v   avg v(vb2)          from=$&ta to=$&tstop
meas tran casc_pd_v  avg v(casc_p)       from=$&ta to=$&tstop
meas tran tap_pd_v   avg v(xbias.tap)    from=$&ta to=$&tstop
meas tran xnode_pd_v avg v(xbias.xnode)  from=$&ta to=$&tstop
meas tran base_pd_v  avg v(xbias.base)   from=$&ta to=$&tstop
meas tran iref_pd_v  avg v(iref)         from=$&ta to=$&tstop
meas tran bias_a     avg i(vsbias)       from=$&ta to=$&tstop
meas tran pin_a      avg i(vsref)        from=$&ta to=$&tstop
let bias_pd_ua = bias_a*1e6
let iref_pin_ua = pin_a*1e6
let cell_share_ua = bias_pd_ua + iref_pin_ua

print vce_peak_v vce_q1 vce_q2 vce_helper vce_replica vbe_helper
print vb1_pd_v vb2_pd_v casc_pd_v tap_pd_v xnode_pd_v base_pd_v iref_pd_v
print bias_pd_ua iref_pin_ua cell_share_ua
.endc
.end
