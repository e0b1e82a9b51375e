vco24_bias reference loop gain by Tian's method, loaded by the core
* ----------------------------------------------------------------------------
* bias_loop.sp   bias loop phase margin, loaded by the core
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

* ---------------------------------------------------------------- reference
iref_src  ref_gate  0         200u
xmref_d   ref_gate  ref_gate  vdd  vdd  sg13_hv_pmos w=400u l=1u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u
xmref_o   iref      ref_gate  vdd  vdd  sg13_hv_pmos w=400u l=1u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u

* ---------------------------------------------------------------- enables, held on
ven       en_src    0         {vdd_dig}
rbias_en  en_src    bias_en   50
rcore_en  en_src    core_en   50

* ---------------------------------------------------------------- tuning
* Low band at the bottom of the tuning range puts the most capacitance on
* the centre tap.
vtune     vtune     0         0
vband     band_q    0         0

* ---------------------------------------------------------------- LO buffer stand-in
cbp       vbp       0         1.5p

* ---------------------------------------------------------------- circuit
xbias vdd vdd_dig 0 iref bias_en core_en vb1 vb2 vbp casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

* ---------------------------------------------------------------- analysis
* The loop is broken at the helper's base by the probe inside the cell.
* Run 1 drives the probe's voltage source, run 2 its current source, and
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(ref) / v(ref_h) and
* Ti = i_ref / i_h, the injected current into ref over that into the base.
.options reltol=1e-4 gmin=1e-14

.control
op
let vb1_op = v(vb1)
let vb2_op = v(vb2)
print vb1_op vb2_op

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
let phase_margin_deg = 180 + phase_at_unity
let unity_gain_mhz = unity_gain_hz/1e6

* A crossing that is missing or a loop with no gain at DC leaves
* bias_loop_valid at 0.
let bias_loop_valid = 0
if dc_gain_db > 20
  if unity_gain_hz > 1e5
    let bias_loop_valid = 1
  end
end
print dc_gain_db unity_gain_mhz phase_margin_deg
print bias_loop_valid
.endc
.end
