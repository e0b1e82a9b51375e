vco24_bias frequency pushing by the centre tap, and its FM noise
* ----------------------------------------------------------------------------
* fm.sp   df/dvb1 from two kicked runs, and L_fm of vb1
* ----------------------------------------------------------------------------

.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp

.param vdd=2.5 vdd_dig=1.2
.param band=1 vtune=1.2

* ---------------------------------------------------------------- supplies
vdd       vdd       0         {vdd}
vdig      vdd_dig   0         {vdd_dig}

* ---------------------------------------------------------------- reference current
* The bench mirror is sized as in the noise deck. The two transients run
* at 190 and 210 uA, which moves vb1 by about 35 mV.
iref_ref  ref_d     0         200u
xmref     ref_d     ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout     iref      ref_d     vdd  vdd  sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- enable, tuning and kick
ven       en_s      0         {vdd_dig} ac 0
ren       en_s      bias_en   50
vtune     vtune     0         {vtune}
vband     band_q    0         {band*vdd_dig}
ikick     tank_p    tank_n    pwl(0 0 100p 0 101p 30m 109p 30m 110p 0)

* ---------------------------------------------------------------- circuit
xbias vdd 0 iref bias_en vb1 vb2 casc_p casc_n vco24_bias
xcore vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune

* KLU is left off: it breaks .noise. A .save line would leave the noise
* analysis with nothing to write, so every node is kept.
.control
set num_threads=1

* ---------------------------------------------------------------- vb1 noise
op
noise v(vb1) ven lin 1 1meg 1meg 1
setplot noise1
let vb1_noise_nv = onoise_spectrum*1e9
print vb1_noise_nv
set noise_nv = $&vb1_noise_nv

* ---------------------------------------------------------------- two kicked runs
* The frequency is read over 80 periods from 6 ns, after the kick has
* settled. Both runs share the step, so the integration error cancels in
* the difference.
alter iref_ref dc=190u
tran 0.1p 10n 0 0.24p
let vd = v(tank_p) - v(tank_n)
meas tran ta when vd=0 rise=1 td=6n
meas tran tb when vd=0 rise=81 td=6n
meas tran vb1_low avg v(vb1) from=6n to=10n
let f_low = 80/(tb - ta)
print f_low vb1_low
set f_low = $&f_low
set vb1_low = $&vb1_low

alter iref_ref dc=210u
tran 0.1p 10n 0 0.24p
let vd = v(tank_p) - v(tank_n)
meas tran ta when vd=0 rise=1 td=6n
meas tran tb when vd=0 rise=81 td=6n
meas tran vb1_high avg v(vb1) from=6n to=10n
let f_high = 80/(tb - ta)
print f_high vb1_high

* ---------------------------------------------------------------- pushing and FM
* L_fm = (K v_n)^2 / (2 (1 MHz)^2), one sideband.
let f_ghz = ($f_low + f_high)/2e9
let vb1_step_mv = (vb1_high - $vb1_low)*1e3
let k_mhz_per_v = (f_high - $f_low)/(vb1_high - $vb1_low)/1e6
let lfm_dbc = 20*log10(abs(k_mhz_per_v*1e6*$noise_nv*1e-9)) - 10*log10(2) - 120
print f_ghz vb1_step_mv k_mhz_per_v lfm_dbc
.endc
.end
