vco24 varactor gate-bias noise and the tuning slope it meets
* ----------------------------------------------------------------------------
* fm.sp   varactor gate-bias noise, tuning slope, FM at 1 MHz
* ----------------------------------------------------------------------------
* Bias, core, inductors, tuning and the buffer into 100 ohm, every block on.
* The noise is that of the mean of the two varactor gates less vtune at
* 1 MHz, from .noise at the operating point in the low band at vtune 0.6 V,
* with and without the 100 ohm tuning source of the testbench. The slope is
* the steepest of 0.1 V steps of vtune from 0.1 to 0.6 V in each band, from
* kick-started runs as in tuning.sp. The FM is (K v_n)^2 / (2 fm^2).

.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_core_wiring.inc
.include ../../../spice/vco24_tune.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param band=0 vtune=0.6
* ---------------------------------------------------------------- supplies and controls
vdd    vdd_s   0       {vdd}
rdd    vdd_s   vdd     0.5
vdig   vdig_s  0       {vdd_dig}
rdig   vdig_s  vdd_dig 0.5
vtn    vtune_s 0       dc {vtune} ac 1
rtn    vtune_s vtune   100
vband  band_s  0       {band*vdd_dig}
rband  band_s  band_q  50
ven    en_s    0       {vdd_dig}
ren    en_s    enable  50

* ---------------------------------------------------------------- reference current
iref_ref ref_d 0 200u
xmref  ref_d ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmout  iref  ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ---------------------------------------------------------------- blocks and LO load
xbias  vdd 0 iref enable vb1 vb2 casc_p casc_n vco24_bias
xcore  vdd 0 tank_p_core tank_n_core emit_p emit_n tail_p_core tail_n_core vb2 casc_p casc_n out_p out_n vco24_core
xind   tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune  tank_p_tune tank_n_tune vtune vb1 band_q vdd_dig 0 vco24_tune
xbuf   vdd 0 out_p out_n enable enable lo_p lo_n vco24_buffer
rload  lo_p lo_n 100

* ---------------------------------------------------------------- drawn core wiring
* The core's tank and emitter lines in series with its tank pin, the links to
* the tuning network and the tail lines, as the lumped inductor assumes.
xwtank_p tank_p      tank_p_w    vco24_core_wire_tank
xwemit_p tank_p_w    tank_p_core vco24_core_wire_emit_p
xwtank_n tank_n      tank_n_w    vco24_core_wire_tank
xwemit_n tank_n_w    tank_n_core vco24_core_wire_emit_n
xwlink_p tank_p      tank_p_tune vco24_core_wire_link
xwlink_n tank_n      tank_n_tune vco24_core_wire_link
xwtail_p tail_p_core tail_p      vco24_core_wire_tail
xwtail_n tail_n_core tail_n      vco24_core_wire_tail

* ---------------------------------------------------------------- kick
ikick  tank_n  tank_p  pulse(0 30m 100p 2p 2p 8p 1)

* ---------------------------------------------------------------- noise probes
bgate  gate_mean 0 v = 0.5*(v(xtune.gate_p) + v(xtune.gate_n)) - v(vtune)
bvb1   vb1_copy  0 v = v(vb1)

.nodeset v(vb1)=1.1 v(vb2)=2.08

* KLU is left off, since it breaks .noise.
.control
* ---------------------------------------------------------------- gate-bias noise
noise v(gate_mean) vtn dec 10 100k 10meg 1
setplot noise1
let vn_total = onoise_spectrum[10]
let vn_source = onoise_rtn[10]
let vn_gate = sqrt(vn_total^2 - vn_source^2)
let vn_total_nv = vn_total*1e9
let vn_gate_nv = vn_gate*1e9
echo "vn_total_nv = $&vn_total_nv"
echo "vn_gate_nv = $&vn_gate_nv"
setplot const
let vn_gate = noise1.vn_gate
let vn_total = noise1.vn_total
noise v(vb1_copy) vtn dec 10 100k 10meg 1
setplot noise3
let vn_vb1_nv = onoise_spectrum[10]*1e9
echo "vn_vb1_nv = $&vn_vb1_nv"
setplot const

* ---------------------------------------------------------------- tuning slope
* A .save line would stop .noise, so the transients save the tank here.
save v(tank_p) v(tank_n)
let slope_max = 0
let f_prev = 0
alterparam band = 0
alterparam vtune = 0.1
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b0_v0p1_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let f_prev = f_now
destroy all
alterparam band = 0
alterparam vtune = 0.2
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b0_v0p2_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 0
alterparam vtune = 0.3
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b0_v0p3_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 0
alterparam vtune = 0.4
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b0_v0p4_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 0
alterparam vtune = 0.5
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b0_v0p5_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 0
alterparam vtune = 0.6
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b0_v0p6_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
let f_prev = 0
alterparam band = 1
alterparam vtune = 0.1
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b1_v0p1_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let f_prev = f_now
destroy all
alterparam band = 1
alterparam vtune = 0.2
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b1_v0p2_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 1
alterparam vtune = 0.3
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b1_v0p3_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 1
alterparam vtune = 0.4
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b1_v0p4_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 1
alterparam vtune = 0.5
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b1_v0p5_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all
alterparam band = 1
alterparam vtune = 0.6
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_ghz = f_sim*tan(x)/x/1e9
echo "f_b1_v0p6_ghz = $&f_ghz"
set last = $curplot
setplot const
let f_now = {$last}.f_ghz
let slope = (f_now - f_prev)/0.1
if slope > slope_max
  let slope_max = slope
end
let f_prev = f_now
destroy all

* ---------------------------------------------------------------- FM at 1 MHz
echo "slope_max_ghz_per_v = $&slope_max"
let pn_fm = 10*log10((slope_max*1e9*vn_gate)^2/(2*1e12))
let pn_fm_total = 10*log10((slope_max*1e9*vn_total)^2/(2*1e12))
let slope_allowed = sqrt(2*1e12*10^(-10.5))/vn_gate/1e9
echo "pn_fm_dbc = $&pn_fm"
echo "pn_fm_total_dbc = $&pn_fm_total"
echo "slope_allowed_ghz_per_v = $&slope_allowed"
.endc
.end
