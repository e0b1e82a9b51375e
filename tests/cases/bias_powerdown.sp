vco24_bias power-down current and keeper levels, loaded by the core
* ----------------------------------------------------------------------------
* bias_powerdown.sp   bias cell idle current and keeper levels
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.temp 85
.param vdd = 2.625
.param vdd_dig = 1.32

.include ../../spice/vco24_bias.sp
.include ../../spice/vco24_core.sp
.include ../../spice/vco24_ind.sp
.include ../../spice/vco24_tune.sp

* ---------------------------------------------------------------- supplies
* Separate sense sources for the cell's own supplies, the core and the pin.
vdd       vdd       0         {vdd}
vdig      vdd_dig   0         {vdd_dig}
vs_bias   vdd       vdd_bias  0
vs_dbias  vdd_dig   vdig_bias 0
vs_core   vdd       vdd_core  0

* ---------------------------------------------------------------- reference
* The bench mirror keeps pushing its 200 uA; only what enters the pin counts.
iref_src  ref_gate  0         200u
xmref_d   ref_gate  ref_gate  vdd  vdd  sg13_hv_pmos w=400u l=1u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u
xmref_o   iref_out  ref_gate  vdd  vdd  sg13_hv_pmos w=400u l=1u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u
vs_iref   iref_out  iref      0

* ---------------------------------------------------------------- enables, held low
ven       en_src    0         0
rbias_en  en_src    bias_en   50
rcore_en  en_src    core_en   50

* ---------------------------------------------------------------- tuning
vtune     vtune     0         1.2
vband     band_q    0         {vdd_dig}

* ---------------------------------------------------------------- circuit
xbias vdd_bias vdig_bias 0 iref bias_en core_en vb1 vb2 vbp casc_p casc_n vco24_bias
xcore vdd_core 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune
cbp       vbp       0         1.5p

* ---------------------------------------------------------------- analysis
* Idle current is read from a transient, because an operating point that
* fails falls back to a transient without saying so.
.options reltol=1e-4 gmin=1e-14
.save v(vb1) v(vb2) v(vbp) v(casc_p) v(casc_n) v(emit_p) v(out_p) v(iref)
+ v(xbias.ref) v(xbias.helper_c) v(xbias.keep_casc) v(xbias.replica_c) v(xbias.replica_e)
+ v(xbias.copy_c) v(xbias.copy_e) v(xbias.bp_copy_c) v(xbias.bp_copy_e)
+ i(vs_bias) i(vs_dbias) i(vs_core) i(vs_iref)

.control
tran 0.1n 200n 0 0.1n

meas tran bias_vdd_a     avg i(vs_bias)    from=100n to=200n
meas tran bias_vdig_a    avg i(vs_dbias)   from=100n to=200n
meas tran iref_pin_a     avg i(vs_iref)    from=100n to=200n
meas tran core_vdd_a     avg i(vs_core)    from=100n to=200n
meas tran iref_pin_v     avg v(iref)       from=100n to=200n
meas tran vb1_pd_v       avg v(vb1)        from=100n to=200n
meas tran vb2_pd_v       avg v(vb2)        from=100n to=200n
meas tran vbp_pd_v       avg v(vbp)        from=100n to=200n
meas tran casc_pd_v      avg v(casc_p)     from=100n to=200n
let bias_vdd_ua = bias_vdd_a*1e6
let bias_vdig_ua = bias_vdig_a*1e6
let iref_pin_ua = iref_pin_a*1e6
let core_vdd_ua = core_vdd_a*1e6
let bias_share_ua = bias_vdd_ua + bias_vdig_ua + iref_pin_ua

* ---------------------------------------------------------------- HBT voltage
let vce_q1    = vecmax(v(casc_p) - v(emit_p))
let vce_q2    = vecmax(v(out_p) - v(casc_p))
let vce_helper    = vecmax(v(xbias.helper_c) - v(vb1))
let vce_replica    = vecmax(v(xbias.replica_c) - v(xbias.replica_e))
let vce_copy    = vecmax(v(xbias.copy_c) - v(xbias.copy_e))
let vce_bp_copy   = vecmax(v(xbias.bp_copy_c) - v(xbias.bp_copy_e))

* bias_pd_valid stays 0 unless the keeper levels are where a working ladder
* puts them.
let bias_pd_valid = 0
if vb2_pd_v > 0.5
  if vbp_pd_v > 0.5
    if casc_pd_v > 0.5
      let bias_pd_valid = 1
    end
  end
end
print bias_vdd_ua bias_vdig_ua iref_pin_ua bias_share_ua core_vdd_ua
print iref_pin_v vb1_pd_v vb2_pd_v vbp_pd_v casc_pd_v
print vce_q1 vce_q2 vce_helper vce_replica vce_copy vce_bp_copy
print bias_pd_valid
.endc
.end
