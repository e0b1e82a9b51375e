vco24_buffer running from the oscillator into the 100 ohm LO load
* ----------------------------------------------------------------------------
* buffer_run.sp   LO power and device voltages while running
* ----------------------------------------------------------------------------
* Bias, core, inductors, tuning and buffer from en low. Every block is
* enabled at 0.5 ns and the tank is kicked 1 ns later. Figures are taken
* over 40 periods from 16 ns, after the bias and self-heating have settled.

.include ../../../spice/vco24_core.sp
.include ../../../spice/vco24_ind.sp
.include ../../../spice/vco24_tune.sp
.include ../../../spice/vco24_bias.sp
.include ../../../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param band=1 vtune=1.2

* ---------------------------------------------------------------- supplies and controls
vdd      vdd_s    0        {vdd}
rdd      vdd_s    vdd      0.5
vdig     vdig_s   0        {vdd_dig}
rdig     vdig_s   vdd_dig  0.5
vtn      vtune_s  0        {vtune}
rtn      vtune_s  vtune    100
vband    band_s   0        {band*vdd_dig}
rband    band_s   band_q   50
ven      en_s     0        pwl(0 0 0.5n 0 0.55n {vdd_dig})
ren      en_s     enable   50

* ---------------------------------------------------------------- reference current
iref_ref ref_d    0        200u
xmref    ref_d    ref_d    vdd      vdd      sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout    iref     ref_d    vdd      vdd      sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- blocks and LO load
xbias    vdd 0 iref enable vb1 vb2 casc_p casc_n vco24_bias
xcore    vdd 0 tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind     tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune    tank_p tank_n vtune vb1 band_q vdd_dig 0 vco24_tune
xbuf     vdd 0 out_p out_n enable enable lo_p lo_n vco24_buffer
rload    lo_p     lo_n     100
clop     lo_p     0        15f
clon     lo_n     0        15f

* ---------------------------------------------------------------- start
ikick    tank_n   tank_p   pwl(0 0 1.5n 0 1.508n 30m 1.516n 0)

.save v(tank_p) v(tank_n) v(lo_p) v(lo_n) v(vdd) v(out_p) v(out_n)
.save v(xbuf.follower_c) v(xbuf.follower_p) v(xbuf.follower_n) v(xbuf.base_p) v(xbuf.base_n)
.save v(xbuf.tail) v(xbuf.tail_switch) v(xbuf.vbp) v(xbuf.fix) i(vdd)
.option klu
.control
set num_threads=1
set numdgt=12
tran 0.24p 18n 0 0.24p

* ---------------------------------------------------------------- frequency
let tank = v(tank_p) - v(tank_n)
let t_first = -1e30
let t_last = -1e30
let span = -1e30
meas tran t_first when tank=0 rise=1 td=16n
meas tran t_last when tank=0 rise=41 td=16n
meas tran span trig tank val=0 rise=1 td=16n targ tank val=0 rise=41 td=16n
if span lt 0
  echo "error: fewer than 41 tank periods after 16 ns"
  quit 1
end
let lo_ghz = 40/span/1e9

* ---------------------------------------------------------------- LO power over whole periods
let lo = v(lo_p) - v(lo_n)
let phase = 2*pi*lo_ghz*1e9*time
let lo_cos = lo*cos(phase)
let lo_sin = lo*sin(phase)
let lo_ic = -1e30
let lo_is = -1e30
meas tran lo_ic integ lo_cos from=$&t_first to=$&t_last
meas tran lo_is integ lo_sin from=$&t_first to=$&t_last
let lo_amp = 2*sqrt(lo_ic^2 + lo_is^2)/span
let lo_dbm = 10*log10(lo_amp^2/(2*100)/1m)

* ---------------------------------------------------------------- device voltages
let follower_p = v(xbuf.follower_c) - v(xbuf.follower_p)
let follower_n = v(xbuf.follower_c) - v(xbuf.follower_n)
let pair_p = v(lo_n) - v(xbuf.tail)
let pair_n = v(lo_p) - v(xbuf.tail)
let base_p = v(xbuf.base_p) - v(lo_n)
let base_n = v(xbuf.base_n) - v(lo_p)
let vce_follower = (follower_p gt follower_n)*follower_p + (follower_p le follower_n)*follower_n
let vce_pair = (pair_p gt pair_n)*pair_p + (pair_p le pair_n)*pair_n
let vce_replica = v(xbuf.vbp) - v(xbuf.fix)
let vbc_pair = (base_p gt base_n)*base_p + (base_p le base_n)*base_n
let drop = v(vdd) - v(xbuf.tail)
let switch = v(xbuf.tail_switch)
let collector = v(out_p)
foreach name vce_follower_v vce_pair_v vce_replica_v vbc_pair_v drop_mean_v drop_peak_v tail_min_v tail_switch_v in_high in_low in_mean supply
  let $name = -1e30
end
meas tran vce_follower_v max vce_follower from=$&t_first to=$&t_last
meas tran vce_pair_v max vce_pair from=$&t_first to=$&t_last
meas tran vce_replica_v max vce_replica from=$&t_first to=$&t_last
meas tran vbc_pair_v max vbc_pair from=$&t_first to=$&t_last
meas tran drop_mean_v avg drop from=$&t_first to=$&t_last
meas tran drop_peak_v max drop from=$&t_first to=$&t_last
meas tran tail_min_v min v(xbuf.tail) from=$&t_first to=$&t_last
meas tran tail_switch_v avg switch from=$&t_first to=$&t_last
meas tran in_high max collector from=$&t_first to=$&t_last
meas tran in_low min collector from=$&t_first to=$&t_last
meas tran in_mean avg collector from=$&t_first to=$&t_last
meas tran supply avg i(vdd) from=$&t_first to=$&t_last
* a failed measure keeps its sentinel
foreach name lo_ic lo_is vce_follower_v vce_pair_v vce_replica_v vbc_pair_v drop_mean_v drop_peak_v tail_min_v tail_switch_v in_high in_low in_mean supply
  let value = $name
  if value lt -1e29
    echo "error: measure $name failed"
    quit 1
  end
end
let in_swing_v = (in_high - in_low)/2
let in_drop_v = v(vdd)[0] - in_mean
let supply_ma = -1000*supply

print lo_ghz lo_dbm vce_follower_v vce_pair_v vce_replica_v vbc_pair_v
print drop_mean_v drop_peak_v tail_min_v tail_switch_v in_swing_v in_drop_v supply_ma
.endc
.end
