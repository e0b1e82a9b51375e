vco24_bias device voltages through a duty cycle, core running
* ----------------------------------------------------------------------------
* turnoff.sp   HBT voltages through enable, turn-off and restart
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.625 vdd_dig=1.32
.param band=1 vtune=1.2 maxstep=1.44p
.csparam maxstep={maxstep}

* ---------------------------------------------------------------- supplies
vdd       vdd_s     0         {vdd}
rdd       vdd_s     vdd       0.5
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ---------------------------------------------------------------- enable and tuning
* The duty cycle of the macro's cycle bench: bias_en rises 0.1 ns after
* the clock edges at 15, 115 and 165 ns and falls with en at 77.7 and
* 127.7 ns. A last turn-off at 240.1 ns is followed for 100 ns.
ven       en_s      0         pwl(0 0 15.1n 0 15.15n {vdd_dig} 77.7n {vdd_dig} 77.75n 0
+                                 115.1n 0 115.15n {vdd_dig} 127.7n {vdd_dig} 127.75n 0
+                                 165.1n 0 165.15n {vdd_dig} 240.1n {vdd_dig} 240.15n 0)
ren       en_s      bias_en   50
vtune     vtune_s   0         {vtune}
rtune     vtune_s   vtune     100
vband     band_s    0         {band*vdd_dig}
rband     band_s    band_q    50

* ---------------------------------------------------------------- circuit
xbias vdd 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

* ---------------------------------------------------------------- start-up noise
.include $ROOT/benches/startup_noise.inc
xnoise1   tank_p    tank_n    startup_noise_14n
xnoise2   tank_p    tank_n    startup_noise_114n
xnoise3   tank_p    tank_n    startup_noise_164n

.save v(vb1) v(vb2) v(casc_p) v(casc_n) v(emit_p) v(emit_n) v(out_p) v(out_n)
+ v(xbias.xnode) v(xbias.replica_e)
.option klu
.control
set num_threads=1
tran 0.1p 340n 0 $&maxstep

* ---------------------------------------------------------------- device voltages
let helper = v(vb2) - v(vb1)
let replica = v(xbias.xnode) - v(xbias.replica_e)
let q1p = v(casc_p) - v(emit_p)
let q1n = v(casc_n) - v(emit_n)
let q2p = v(out_p) - v(casc_p)
let q2n = v(out_n) - v(casc_n)

* Peaks over the whole run, and over the 15 ns after each enable.
let vce_helper = vecmax(helper)
let vce_replica = vecmax(replica)
let vce_q1 = vecmax(q1p)
if vecmax(q1n) > vce_q1
  let vce_q1 = vecmax(q1n)
end
let vce_q2 = vecmax(q2p)
if vecmax(q2n) > vce_q2
  let vce_q2 = vecmax(q2n)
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

meas tran q2_on1 max q2p from=15n to=30n
meas tran q2_on2 max q2p from=115n to=127.7n
meas tran q2_on3 max q2p from=165n to=180n
let q2_enable = q2_on1
if q2_on2 > q2_enable
  let q2_enable = q2_on2
end
if q2_on3 > q2_enable
  let q2_enable = q2_on3
end

* ---------------------------------------------------------------- after turn-off
meas tran h_off1 max helper from=77.7n to=115n
meas tran h_off2 max helper from=127.7n to=165n
meas tran h_off3 max helper from=240.1n to=340n
meas tran q1_off max q1p from=245n to=340n
meas tran q2_off max q2p from=245n to=340n
let helper_off = h_off1
if h_off2 > helper_off
  let helper_off = h_off2
end
if h_off3 > helper_off
  let helper_off = h_off3
end
meas tran vb1_end find v(vb1) at=340n
meas tran vb2_end find v(vb2) at=340n

print vce_peak_v vce_helper vce_replica vce_q1 vce_q2
print q2_enable helper_off q1_off q2_off vb1_end vb2_end
.endc
.end
