vco24_bias noise on the centre tap, loaded by the core
* ----------------------------------------------------------------------------
* noise.sp   vb1 noise density at 1 MHz
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
* The bench's pMOS mirror makes noise of its own, as a reference block would.
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- enable and tuning
ven       en_s      0         {vdd_dig} ac 0
ren       en_s      bias_en   50
vtune     vtune     0         0
vband     band_q    0         0

* ---------------------------------------------------------------- circuit
xbias vdd 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

* KLU is left off: it breaks .noise.
.control
set num_threads=1
op
noise v(vb1) ven lin 1 1meg 1meg 1
setplot noise1
let vb1_noise_nv = onoise_spectrum*1e9

* ---------------------------------------------------------------- main sources
* Each in nV/rtHz at vb1, 1 MHz.
let bench_mirror_nv = sqrt(onoise_n.xmref.nsg13_hv_pmos^2 + onoise_n.xmout.nsg13_hv_pmos^2)*1e9
let pin_mirror_nv = sqrt(onoise_n.xbias.xm_ref.nsg13_hv_nmos^2 + onoise_n.xbias.xm_up.nsg13_hv_nmos^2)*1e9
let pmos_mirror_nv = sqrt(onoise_n.xbias.xm_pdiode.nsg13_hv_pmos^2 + onoise_n.xbias.xm_pout.nsg13_hv_pmos^2)*1e9
let replica_r_nv = onoise_n.xbias.xr_replica.nr1*1e9
print vb1_noise_nv bench_mirror_nv pin_mirror_nv pmos_mirror_nv replica_r_nv
.endc
.end
