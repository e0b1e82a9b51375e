vco24_buffer through power-down, core enable, pair enable and en low
* ----------------------------------------------------------------------------
* buffer_sequence.sp   peak device voltages in every state
* ----------------------------------------------------------------------------
* Bias, core, inductors, tuning and buffer from en low. bias_en and core_en
* rise at 3 ns and the tank is kicked 1 ns later, buf_en rises at 28 ns,
* and both fall at 40 ns. Run at 2.625 V for the device-voltage limit.

.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp
.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_buffer.sp

.param vdd=2.625 vdd_dig=1.2
.param band=1 vtune=1.2
.param t_core=3n t_pair=28n t_off=40n edge=50p

* ---------------------------------------------------------------- supplies and controls
vdd      vdd_s    0        {vdd}
rdd      vdd_s    vdd      0.5
vdig     vdig_s   0        {vdd_dig}
rdig     vdig_s   vdd_dig  0.5
vtn      vtune_s  0        {vtune}
rtn      vtune_s  vtune    100
vband    band_s   0        {band*vdd_dig}
rband    band_s   band_q   50
vcore    core_s   0        pwl(0 0 {t_core} 0 {t_core+edge} {vdd_dig} {t_off} {vdd_dig} {t_off+edge} 0)
rcore    core_s   core_en  50
vpair    pair_s   0        pwl(0 0 {t_pair} 0 {t_pair+edge} {vdd_dig} {t_off} {vdd_dig} {t_off+edge} 0)
rpair    pair_s   buf_en   50

* ---------------------------------------------------------------- reference current
iref_ref ref_d    0        200u
xmref    ref_d    ref_d    vdd      vdd      sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout    iref     ref_d    vdd      vdd      sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- blocks and LO load
xbias    vdd 0 iref core_en vb1 vb2 casc_p casc_n vco24_bias
xcore    vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind     tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune    tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune
xbuf     vdd 0 out_p out_n core_en buf_en lo_p lo_n vco24_buffer
rload    lo_p     lo_n     100
clop     lo_p     0        15f
clon     lo_n     0        15f

* ---------------------------------------------------------------- start
ikick    tank_n   tank_p   pwl(0 0 {t_core+1n} 0 {t_core+1n+8p} 30m {t_core+1n+16p} 0)

.save v(lo_p) v(lo_n) v(vdd)
.save v(xbuf.follower_c) v(xbuf.follower_p) v(xbuf.follower_n) v(xbuf.base_p) v(xbuf.base_n)
.save v(xbuf.tail) v(xbuf.vbp) v(xbuf.fix)
.option klu
.control
set num_threads=1
set numdgt=12
tran 0.48p 45n 0 0.48p

let run_end = time[length(time) - 1]
if run_end lt 44.9n
  echo "error: transient ended early"
  quit 1
end

let follower_p = v(xbuf.follower_c) - v(xbuf.follower_p)
let follower_n = v(xbuf.follower_c) - v(xbuf.follower_n)
let pair_p = v(lo_n) - v(xbuf.tail)
let pair_n = v(lo_p) - v(xbuf.tail)
let base_p = v(xbuf.base_p) - v(lo_n)
let base_n = v(xbuf.base_n) - v(lo_p)
let follower = (follower_p gt follower_n)*follower_p + (follower_p le follower_n)*follower_n
let pair = (pair_p gt pair_n)*pair_p + (pair_p le pair_n)*pair_n
let replica = v(xbuf.vbp) - v(xbuf.fix)
let junction = (base_p gt base_n)*base_p + (base_p le base_n)*base_n
let drop = v(vdd) - v(xbuf.tail)

* ---------------------------------------------------------------- peaks by state
* down: en low; wait: followers on, pair off; turnon: 3 ns from buf_en;
* run: to en low; off: after en low
foreach name down wait turnon run off
  foreach device follower pair replica
    let vce_{$device}_{$name}_v = -1e30
  end
end
foreach device follower pair replica
  meas tran vce_{$device}_down_v max $device from=0 to=3n
  meas tran vce_{$device}_wait_v max $device from=3n to=28n
  meas tran vce_{$device}_turnon_v max $device from=28n to=31n
  meas tran vce_{$device}_run_v max $device from=31n to=40n
  meas tran vce_{$device}_off_v max $device from=40n to=45n
end
let vbc_pair_run_v = -1e30
let drop_turnon_v = -1e30
meas tran vbc_pair_run_v max junction from=31n to=40n
meas tran drop_turnon_v max drop from=28n to=31n

* a failed measure keeps its sentinel
let peak = -1e30
foreach name down wait turnon run off
  foreach device follower pair replica
    let value = vce_{$device}_{$name}_v
    if value lt -1e29
      echo "error: measure vce_{$device}_{$name}_v failed"
      quit 1
    end
    if value gt peak
      let peak = value
    end
  end
end
if vbc_pair_run_v lt -1e29 | drop_turnon_v lt -1e29
  echo "error: a pair measure failed"
  quit 1
end
let vce_buffer_peak_v = peak
print vce_buffer_peak_v vbc_pair_run_v drop_turnon_v
.endc
.end
