vco24_buffer pair turn-on against the running tank
* ----------------------------------------------------------------------------
* buffer_pull.sp   tank frequency and amplitude change at buf_en
* ----------------------------------------------------------------------------
* Two copies of the oscillator, bias to buffer, run side by side from en
* low. bias_en and core_en rise at 0.5 ns and the tanks are kicked 1 ns
* later. buf_en rises 25 ns after core_en in the first copy and stays low
* in the second, so their difference is the pull of the pair's turn-on
* alone, with the start-up and self-heating removed. pair_on_ns is the end
* of the last window in which the LO swing is under 97% of its final value.
* The supplies have the 0.5 ohm of the system bench (supply_r), through
* which the supply-current step reaches the bias cell.

.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp
.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param band=1 vtune=0.6
.param t_core=0.5n t_edge=25.5n edge=50p supply_r=0.5

* ---------------------------------------------------------------- one oscillator
.subckt oscillator buf_src tank_p tank_n lo_p lo_n
vdd      vdd_s    0        {vdd}
rdd      vdd_s    vdd      {supply_r}
vdig     vdig_s   0        {vdd_dig}
rdig     vdig_s   vdd_dig  0.5
vtn      vtune_s  0        {vtune}
rtn      vtune_s  vtune    100
vband    band_s   0        {band*vdd_dig}
rband    band_s   band_q   50
ven      en_s     0        pwl(0 0 {t_core} 0 {t_core+edge} {vdd_dig})
ren      en_s     enable   50
rbuf     buf_src  buf_en   50
iref_ref ref_d    0        200u
xmref    ref_d    ref_d    vdd      vdd      sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout    iref     ref_d    vdd      vdd      sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xbias    vdd 0 iref enable vb1 vb2 casc_p casc_n vco24_bias
xcore    vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind     tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune    tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune
xbuf     vdd 0 out_p out_n enable buf_en lo_p lo_n vco24_buffer
rload    lo_p     lo_n     100
clop     lo_p     0        15f
clon     lo_n     0        15f
ikick    tank_n   tank_p   pwl(0 0 {t_core+1n} 0 {t_core+1.008n} 30m {t_core+1.016n} 0)
.ends oscillator

* ---------------------------------------------------------------- edge and reference
vedge    edge_src 0        pwl(0 0 {t_edge} 0 {t_edge+edge} {vdd_dig})
xedge    edge_src tank_p tank_n lo_p lo_n oscillator
xref     0        ref_p  ref_n  ref_lo_p ref_lo_n oscillator

.save v(tank_p) v(tank_n) v(ref_p) v(ref_n) v(lo_p) v(lo_n)
.option klu
.control
set num_threads=1
set numdgt=12
tran 0.48p 37n 0 0.48p

* ---------------------------------------------------------------- windows of 20 periods
* Each window starts on the first rising crossing after its nominal start.
let tank = v(tank_p) - v(tank_n)
let ref = v(ref_p) - v(ref_n)
let lo = v(lo_p) - v(lo_n)

* final LO swing, for the time the pair takes to turn on
let lo_high = -1e30
let lo_low = -1e30
meas tran lo_high max lo from=35.5n to=36.5n
meas tran lo_low min lo from=35.5n to=36.5n
if lo_high lt -1e29 | lo_low lt -1e29
  echo "error: final LO measure failed"
  quit 1
end
let lo_final = lo_high - lo_low
let pair_on_ns = 0
let pull_before_mhz = 0
let pull_peak_mhz = 0
let amp_change_db = 0
let windows = 0
foreach start 22.5n 23.5n 24.5n 25.5n 26.5n 27.5n 28.5n 29.5n 30.5n 31.5n 32.5n 33.5n 34.5n 35.5n
  let ta = -1
  let tb = -1
  let ra = -1
  let rb = -1
  let span = -1
  let ref_span = -1
  meas tran ta when tank=0 rise=1 td=$start
  meas tran tb when tank=0 rise=21 td=$start
  meas tran ra when ref=0 rise=1 td=$start
  meas tran rb when ref=0 rise=21 td=$start
  meas tran span trig tank val=0 rise=1 td=$start targ tank val=0 rise=21 td=$start
  meas tran ref_span trig ref val=0 rise=1 td=$start targ ref val=0 rise=21 td=$start
  if ta lt 0 | tb lt 0 | ra lt 0 | rb lt 0 | span lt 0 | ref_span lt 0
    echo "error: window from $start has fewer than 21 periods"
    quit 1
  end
  let shift_mhz = (20/span - 20/ref_span)/1e6
  meas tran high max tank from=$&ta to=$&tb
  meas tran low min tank from=$&ta to=$&tb
  meas tran ref_high max ref from=$&ra to=$&rb
  meas tran ref_low min ref from=$&ra to=$&rb
  let level_db = 20*log10((high - low)/(ref_high - ref_low))
  meas tran lo_high max lo from=$&ta to=$&tb
  meas tran lo_low min lo from=$&ta to=$&tb
  echo "window from $start: $&shift_mhz MHz, $&level_db dB"
  if ta lt 25.5n
    if abs(shift_mhz) gt abs(pull_before_mhz)
      let pull_before_mhz = shift_mhz
    end
  else
    if abs(shift_mhz) gt abs(pull_peak_mhz)
      let pull_peak_mhz = shift_mhz
    end
    if abs(level_db) gt abs(amp_change_db)
      let amp_change_db = level_db
    end
    if lo_high - lo_low lt 0.97*lo_final
      let pair_on_ns = (tb - 25.5n)*1e9
    end
    let windows = windows + 1
  end
  let pull_final_mhz = shift_mhz
end
print pull_before_mhz pull_peak_mhz pull_final_mhz amp_change_db pair_on_ns windows
.endc
.end
