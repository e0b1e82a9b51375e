vco24 tuning network band edges from a kick start
* ----------------------------------------------------------------------------
* tuning.sp   band edges, overlap and tank phase, kick start
* ----------------------------------------------------------------------------
* Bias, core, inductors, tuning and the buffer into 100 ohm, every block on
* from the operating point. An 8 ps differential current pulse of 30 mA
* across the tank starts each 6 ns run; the frequency is taken from 80
* periods of the differential tank voltage after 2 ns.

.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_core_wiring.inc
.include ../../../spice/vco24_tune.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param band=0 vtune=0

* ---------------------------------------------------------------- supplies and controls
vdd    vdd_s   0       {vdd}
rdd    vdd_s   vdd     0.5
vdig   vdig_s  0       {vdd_dig}
rdig   vdig_s  vdd_dig 0.5
vtn    vtune_s 0       {vtune}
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

.nodeset v(vb1)=1.1 v(vb2)=2.08
.save v(tank_p) v(tank_n)
.option klu

* The step is pinned at 0.24 ps, and trapezoidal integration's frequency
* error is removed exactly: f = f_sim tan(pi f_sim h) / (pi f_sim h).
.control
* ---------------------------------------------------------------- band 0, vtune 0 V
alterparam band = 0
alterparam vtune = 0
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_b0_v0 = f_sim*tan(x)/x/1e9
meas tran mean_p avg v(tank_p) from=4n to=6n
meas tran mean_n avg v(tank_n) from=4n to=6n
let swing_p = v(tank_p) - mean_p
let swing_n = v(tank_n) - mean_n
meas tran t_p when swing_p=0 rise=1 td=5n
meas tran t_n when swing_n=0 rise=1 td=5n
let lag = abs(360*f_b0_v0*1e9*(t_n - t_p))
let phase_b0_v0 = 180 - abs(180 - lag)
echo "f_b0_v0_ghz = $&f_b0_v0"
echo "phase_b0_v0_deg = $&phase_b0_v0"
set last = $curplot
setplot const
let f_b0_v0 = {$last}.f_b0_v0
let phase_b0_v0 = {$last}.phase_b0_v0

* ---------------------------------------------------------------- band 0, vtune 1.2 V
alterparam band = 0
alterparam vtune = 1.2
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_b0_v12 = f_sim*tan(x)/x/1e9
meas tran mean_p avg v(tank_p) from=4n to=6n
meas tran mean_n avg v(tank_n) from=4n to=6n
let swing_p = v(tank_p) - mean_p
let swing_n = v(tank_n) - mean_n
meas tran t_p when swing_p=0 rise=1 td=5n
meas tran t_n when swing_n=0 rise=1 td=5n
let lag = abs(360*f_b0_v12*1e9*(t_n - t_p))
let phase_b0_v12 = 180 - abs(180 - lag)
echo "f_b0_v12_ghz = $&f_b0_v12"
echo "phase_b0_v12_deg = $&phase_b0_v12"
set last = $curplot
setplot const
let f_b0_v12 = {$last}.f_b0_v12
let phase_b0_v12 = {$last}.phase_b0_v12

* ---------------------------------------------------------------- band 1, vtune 0 V
alterparam band = 1
alterparam vtune = 0
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_b1_v0 = f_sim*tan(x)/x/1e9
meas tran mean_p avg v(tank_p) from=4n to=6n
meas tran mean_n avg v(tank_n) from=4n to=6n
let swing_p = v(tank_p) - mean_p
let swing_n = v(tank_n) - mean_n
meas tran t_p when swing_p=0 rise=1 td=5n
meas tran t_n when swing_n=0 rise=1 td=5n
let lag = abs(360*f_b1_v0*1e9*(t_n - t_p))
let phase_b1_v0 = 180 - abs(180 - lag)
echo "f_b1_v0_ghz = $&f_b1_v0"
echo "phase_b1_v0_deg = $&phase_b1_v0"
set last = $curplot
setplot const
let f_b1_v0 = {$last}.f_b1_v0
let phase_b1_v0 = {$last}.phase_b1_v0

* ---------------------------------------------------------------- band 1, vtune 1.2 V
alterparam band = 1
alterparam vtune = 1.2
reset
tran 0.24p 6n 0 0.24p
let tank = v(tank_p) - v(tank_n)
meas tran t_first when tank=0 rise=1 td=2n
meas tran t_last when tank=0 rise=81 td=2n
let f_sim = 80/(t_last - t_first)
let x = pi*f_sim*0.24e-12
let f_b1_v12 = f_sim*tan(x)/x/1e9
meas tran mean_p avg v(tank_p) from=4n to=6n
meas tran mean_n avg v(tank_n) from=4n to=6n
let swing_p = v(tank_p) - mean_p
let swing_n = v(tank_n) - mean_n
meas tran t_p when swing_p=0 rise=1 td=5n
meas tran t_n when swing_n=0 rise=1 td=5n
let lag = abs(360*f_b1_v12*1e9*(t_n - t_p))
let phase_b1_v12 = 180 - abs(180 - lag)
echo "f_b1_v12_ghz = $&f_b1_v12"
echo "phase_b1_v12_deg = $&phase_b1_v12"
set last = $curplot
setplot const
let f_b1_v12 = {$last}.f_b1_v12
let phase_b1_v12 = {$last}.phase_b1_v12
* ---------------------------------------------------------------- edges
setplot const
compose lows values f_b0_v0 f_b1_v0
let f_low = vecmin(lows)
compose highs values f_b0_v12 f_b1_v12
let f_high = vecmax(highs)
let overlap = 1000*(f_b0_v12 - f_b1_v0)
compose phases values phase_b0_v0 phase_b0_v12 phase_b1_v0 phase_b1_v12
let tank_phase = vecmin(phases)
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_mhz = $&overlap"
echo "tank_phase_deg = $&tank_phase"
.endc
.end
