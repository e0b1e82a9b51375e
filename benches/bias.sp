vco24 bias loop phase margin, loaded by the core
* ----------------------------------------------------------------------------
* bias.sp   phase margin of the bias cell's reference loop
* ----------------------------------------------------------------------------
* The bias cell with both enables held high, loaded by the core, the tank
* inductors and the tuning network, at the low band and vtune = 0, which puts
* the most capacitance on the centre tap. The loop is broken at the helper's
* base by the 0 V / 0 A probe inside the cell and measured by Tian's method:
* run 1 drives the probe's voltage source, run 2 its current source, and
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(ref) / v(helper_base) and
* Ti = i_ref / i_h. phase_margin_deg is printed only when the loop has more
* than 0 dB of gain at 100 kHz and crosses unity above it; otherwise the
* figure is missing and the row fails.

.include ../spice/vco24_bias.sp
.include ../spice/vco24_core.sp
.include ../spice/vco24_ind.sp
.include ../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
* pmos mirror at vdd, as in the system bench
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- enables, held on
ven       en_src    0         {vdd_dig}
rbias_en  en_src    bias_en   50
rcore_en  en_src    core_en   50

* ---------------------------------------------------------------- tuning
vtune     vtune     0         0
vband     band_q    0         0

* ---------------------------------------------------------------- LO buffer input
* the two follower bases of vco24_buffer on vbp
cbp       vbp       0         1.5p

* ---------------------------------------------------------------- circuit
xbias vdd vdd_dig 0 iref bias_en core_en vb1 vb2 vbp casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

.control
set num_threads=1
op
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vbp_v = v(vbp)
print vb1_v vb2_v vbp_v

alter @v.xbias.vloop_probe[acmag]=1
ac dec 40 1e5 1e11
let tv = -v(xbias.ref)/v(xbias.helper_base)

alter @v.xbias.vloop_probe[acmag]=0
alter @i.xbias.iloop_probe[acmag]=1
ac dec 40 1e5 1e11
let i_ref = i(v.xbias.vloop_probe)
let ti = i_ref/(1 - i_ref)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)

meas ac dc_gain_db find tloop_db at=1e5
meas ac unity_gain_hz when tloop_db=0 fall=1
meas ac phase_at_unity find tloop_deg at=unity_gain_hz
let unity_gain_mhz = unity_gain_hz/1e6
print dc_gain_db unity_gain_mhz
if dc_gain_db > 0
  if unity_gain_hz > 1e5
    let phase_margin_deg = 180 + phase_at_unity
    print phase_margin_deg
  end
end
.endc
.end
