vco24_bias loaded by the core, enable, run, power-down
* ----------------------------------------------------------------------------
* bias_tran.sp   bias cell start-up, settling and power-down
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
.param vdd = 2.5
.param vdd_dig = 1.2

.include ../../spice/vco24_bias.sp
.include ../../spice/vco24_core.sp
.include ../../spice/vco24_ind.sp
.include ../../spice/vco24_tune.sp

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vdig      vdd_dig   0         {vdd_dig}
vs_core   vdd       vdd_core  0
vs_bias   vdd       vdd_bias  0

* ---------------------------------------------------------------- reference
* Bench mirror at vdd. It must keep its current with about 0.15 V across it
* at ss_cold, so it is wide and in moderate inversion.
iref_src  ref_gate  0         200u
xmref_d   ref_gate  ref_gate  vdd  vdd  sg13_hv_pmos w=400u l=1u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u
xmref_o   iref_out  ref_gate  vdd  vdd  sg13_hv_pmos w=400u l=1u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u
vs_iref   iref_out  iref      0

* ---------------------------------------------------------------- enables
* Low for 5 ns, on for 40 ns, off for 40 ns, 50 ps edges through 50 ohm.
ven       en_src    0         pwl(0 0 5n 0 5.05n {vdd_dig} 45n {vdd_dig} 45.05n 0)
rbias_en  en_src    bias_en   50
rcore_en  en_src    core_en   50

* ---------------------------------------------------------------- tuning
* High band at the top of the tuning range, the largest swing.
vtune     vtune     0         1.2
vband     band_q    0         {vdd_dig}

* ---------------------------------------------------------------- LO buffer stand-in
* The pair's base current from vbp once the buffer is on, 25 ns after
* enable, and the bases' capacitance.
ibp       vbp       0         pwl(0 0 30n 0 30.1n 20u 45n 20u 45.1n 0)
cbp       vbp       0         1.5p

* ---------------------------------------------------------------- circuit
xbias vdd_bias vdd_dig 0 iref bias_en core_en vb1 vb2 vbp casc_p casc_n vco24_bias
xcore vdd_core 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

* ---------------------------------------------------------------- start-up
* The core is symmetric, so one 20 ps pulse 0.5 ns after enable starts it.
ikick     0         tank_p    pulse(0 1m 5.5n 10p 10p 20p 1)

* ---------------------------------------------------------------- analysis
* The power-down operating point at ss and -40 C stalls on the replica HBT
* with the default gmin, and converges with a smaller one.
.options reltol=1e-4 gmin=1e-14
.save v(vb1) v(vb2) v(vbp) v(iref) v(tank_p) v(tank_n) v(emit_p) v(emit_n)
+ v(casc_p) v(casc_n) v(out_p) v(out_n) v(bias_en) v(core_en) v(vdd_dig)
+ v(vtune) v(band_q)
+ i(vs_core) i(vs_bias) i(vs_iref)
+ v(xbias.ref) v(xbias.helper_c) v(xbias.replica_c) v(xbias.replica_e) v(xbias.copy_c) v(xbias.copy_e)
+ v(xbias.bp_copy_c) v(xbias.bp_copy_e)
+ v(xtune.gate_p) v(xtune.gate_n) v(xtune.sw_p) v(xtune.sw_n) v(xtune.band_n)
+ v(xtune.dsb) v(xtune.vgb) v(xtune.dlow)

.control
tran 1p 85n 0 1p

* ---------------------------------------------------------------- settled values
* Means over the last 5 ns before turn-off.
meas tran vb1_v          avg v(vb1)        from=40n to=45n
meas tran vb2_v          avg v(vb2)        from=40n to=45n
meas tran vbp_v          avg v(vbp)        from=40n to=45n
meas tran core_idd_a     avg i(vs_core)    from=40n to=45n
meas tran bias_idd_a     avg i(vs_bias)    from=40n to=45n
meas tran iref_on_a      avg i(vs_iref)    from=40n to=45n
meas tran iref_on_v      avg v(iref)       from=40n to=45n
let offset_v     = vb2_v - vb1_v
let core_ma      = core_idd_a*1e3
let core_side_ma = core_ma/2
let bias_ma      = bias_idd_a*1e3
let iref_on_ua   = iref_on_a*1e6

* ---------------------------------------------------------------- reach
* First crossing of 98% of the settled value, from the enable edge at 5 ns.
let vb1_98 = 0.98*vb1_v
let vb2_98 = 0.98*vb2_v
meas tran vb1_reach_s    when v(vb1)=$&vb1_98 rise=1
meas tran vb2_reach_s    when v(vb2)=$&vb2_98 rise=1
let reach_vb1_ns = (vb1_reach_s - 5n)*1e9
let reach_vb2_ns = (vb2_reach_s - 5n)*1e9

* ---------------------------------------------------------------- settling
* 1 ns window means, so the 2f0 ripple on the centre tap averages out.
* A settle time is the end of the last window more than 1 mV off.
let settle_vb1_ns = 0
let settle_vb2_ns = 0
let k = 0
while k < 40
  let ta = 5n + k*1n
  let tb = ta + 1n
  meas tran win1 avg v(vb1) from=$&ta to=$&tb
  meas tran win2 avg v(vb2) from=$&ta to=$&tb
  if abs(win1 - vb1_v) > 1m
    let settle_vb1_ns = (tb - 5n)*1e9
  end
  if abs(win2 - vb2_v) > 1m
    let settle_vb2_ns = (tb - 5n)*1e9
  end
  let k = k + 1
end

* ---------------------------------------------------------------- HBT voltage
let vce_q1_p       = vecmax(v(casc_p) - v(emit_p))
let vce_q1_n       = vecmax(v(casc_n) - v(emit_n))
let vce_q2_p       = vecmax(v(out_p) - v(casc_p))
let vce_q2_n       = vecmax(v(out_n) - v(casc_n))
let vce_helper     = vecmax(v(xbias.helper_c) - v(vb1))
let vce_replica    = vecmax(v(xbias.replica_c) - v(xbias.replica_e))
let vce_copy       = vecmax(v(xbias.copy_c) - v(xbias.copy_e))
let vce_bp_copy    = vecmax(v(xbias.bp_copy_c) - v(xbias.bp_copy_e))
let vbe_rev_helper = vecmax(v(vb1) - v(xbias.ref))
let vce_max = vce_q1_p
if vce_q1_n > vce_max
  let vce_max = vce_q1_n
end
if vce_q2_p > vce_max
  let vce_max = vce_q2_p
end
if vce_q2_n > vce_max
  let vce_max = vce_q2_n
end
if vce_helper > vce_max
  let vce_max = vce_helper
end
if vce_replica > vce_max
  let vce_max = vce_replica
end
if vce_copy > vce_max
  let vce_max = vce_copy
end
if vce_bp_copy > vce_max
  let vce_max = vce_bp_copy
end

* ---------------------------------------------------------------- thin-oxide voltage
* The bias cell has no sg13_lv device. Every terminal pair of every sg13_lv
* device in the tuning block is checked, xmi2n with its source at dlow.
let lv_max = vecmax(abs(v(xtune.gate_p) - v(vtune)))
let tmp = vecmax(abs(v(xtune.gate_n) - v(vtune)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.gate_p)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.gate_n)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(vtune)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.sw_p) - v(xtune.band_n)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.sw_n) - v(xtune.band_n)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.sw_p) - v(xtune.sw_n)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.sw_p)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.sw_n)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.band_n)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.band_n) - v(band_q)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.band_n) - v(vdd_dig)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(band_q) - v(vdd_dig)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(band_q)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.dsb) - v(xtune.band_n)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.dsb) - v(xtune.dlow)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.band_n) - v(xtune.dlow)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.dlow)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.dsb) - v(xtune.vgb)))
if tmp > lv_max
  let lv_max = tmp
end
let tmp = vecmax(abs(v(xtune.band_n) - v(xtune.vgb)))
if tmp > lv_max
  let lv_max = tmp
end
let lv_tune_max = lv_max

* ---------------------------------------------------------------- power-down
meas tran iref_off_v     find v(iref)      at=84.9n
meas tran iref_off_a     find i(vs_iref)   at=84.9n
meas tran vb1_off_v      find v(vb1)       at=84.9n
meas tran vb2_off_v      find v(vb2)       at=84.9n
meas tran vbp_off_v      find v(vbp)       at=84.9n
meas tran casc_off_v     find v(casc_p)    at=84.9n
let iref_off_ua = iref_off_a*1e6

* ---------------------------------------------------------------- report
* bias_tran_valid stays 0 unless every figure below is in its plausible
* range, so a failed run or a broken measurement never reads as a pass.
let bias_tran_valid = 0
if vb1_v > 0.8
  if vb1_v < 1.5
    if offset_v > 0.5
      if core_ma > 1
        if vce_max > 0.5
          if reach_vb1_ns > 0
            if reach_vb2_ns > 0
              let bias_tran_valid = 1
            end
          end
        end
      end
    end
  end
end
print vb1_v vb2_v vbp_v offset_v
print reach_vb1_ns reach_vb2_ns settle_vb1_ns settle_vb2_ns
print core_ma core_side_ma bias_ma iref_on_ua iref_on_v
print vce_q1_p vce_q1_n vce_q2_p vce_q2_n
print vce_helper vce_replica vce_copy vce_bp_copy vce_max vbe_rev_helper
print lv_tune_max
print iref_off_v iref_off_ua vb1_off_v vb2_off_v vbp_off_v casc_off_v
print bias_tran_valid
.endc
.end
