vco24_bias operating point, loaded by the core
* ----------------------------------------------------------------------------
* op.sp   bias levels, replica current and mirror headroom
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vsbias    vdd       vdd_bias  0
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref_o    ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
vsref     iref_o    iref      0

* ---------------------------------------------------------------- enable and tuning
ven       en_s      0         {vdd_dig}
ren       en_s      bias_en   50
vtune     vtune     0         0
vband     band_q    0         0

* ---------------------------------------------------------------- circuit
xbias vdd_bias 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

.control
set num_threads=1
op

* ---------------------------------------------------------------- levels
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let offset_v = v(vb2) - v(vb1)
let iref_pin_v = v(iref)
let iref_pin_ua = i(vsref)*1e6
let replica_ua = @q.xbias.xq_replica.qnpn13g2[ic]*1e6
let replica_error_pct = (replica_ua/200 - 1)*100
let replica_to_pin_pct = (replica_ua/iref_pin_ua - 1)*100
let helper_ua = @q.xbias.xq_helper.qnpn13g2[ic]*1e6
let bias_vdd_ma = i(vsbias)*1e3
let core_ma = (@q.xcore.xq2a_p.qnpn13g2[ic] + @q.xcore.xq2b_p.qnpn13g2[ic] + @q.xcore.xq2a_n.qnpn13g2[ic] + @q.xcore.xq2b_n.qnpn13g2[ic])*1e3

* ---------------------------------------------------------------- headroom
* Vds less the model's saturation voltage of every device that carries
* the replica's current.
let ref_margin_v = @n.xbias.xm_ref.nsg13_hv_nmos[vds] - @n.xbias.xm_ref.nsg13_hv_nmos[vdss]
let copy_margin_v = @n.xbias.xm_up.nsg13_hv_nmos[vds] - @n.xbias.xm_up.nsg13_hv_nmos[vdss]
let cascode_margin_v = @n.xbias.xm_casc.nsg13_hv_nmos[vds] - @n.xbias.xm_casc.nsg13_hv_nmos[vdss]
let diode_margin_v = @n.xbias.xm_pdiode.nsg13_hv_pmos[vds] - @n.xbias.xm_pdiode.nsg13_hv_pmos[vdss]
let output_margin_v = @n.xbias.xm_pout.nsg13_hv_pmos[vds] - @n.xbias.xm_pout.nsg13_hv_pmos[vdss]
let foot_v = v(xbias.foot)

* ---------------------------------------------------------------- device voltages
let vce_replica = v(xbias.xnode) - v(xbias.replica_e)
let vbc_replica = v(vb1) - v(xbias.xnode)
let vce_helper = v(vb2) - v(vb1)
let vbc_helper = v(xbias.base) - v(vb2)

print vb1_v vb2_v offset_v iref_pin_v iref_pin_ua
print replica_ua replica_error_pct replica_to_pin_pct helper_ua bias_vdd_ma core_ma
print ref_margin_v copy_margin_v cascode_margin_v diode_margin_v output_margin_v foot_v
print vce_replica vbc_replica vce_helper vbc_helper
.endc
.end
