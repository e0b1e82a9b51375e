vco24_buffer alone: bias levels, currents and idle current
* ----------------------------------------------------------------------------
* buffer_dc.sp   pair emitter drop, tail headroom, currents, power-down
* ----------------------------------------------------------------------------
* The core collectors are a source behind the core's 24 ohm loads, at
* 0.13 V under vdd while the core runs and at vdd with en low. Operating
* points with the pair on and off, then a 200 ns power-down transient for
* the idle current.

.include ../../../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param core_drop=0.13 core_on=1 pair_on=1

* ---------------------------------------------------------------- supplies and controls
vdd      vdd_s    0        {vdd}
rdd      vdd_s    vdd      0.5
vcore    core_s   0        {core_on*vdd_dig}
rcore    core_s   core_en  50
vpair    pair_s   0        {pair_on*vdd_dig}
rpair    pair_s   buf_en   50

* ---------------------------------------------------------------- core collectors and LO load
vout     out_s    0        {vdd - core_drop}
rout_p   out_s    in_p     24
rout_n   out_s    in_n     24
xbuf     vdd 0 in_p in_n core_en buf_en lo_p lo_n vco24_buffer
rload    lo_p     lo_n     100

.control
set num_threads=1

* ---------------------------------------------------------------- running
op
let drop_v = v(vdd) - v(xbuf.tail)
let tail_v = v(xbuf.tail)
let tail_switch_v = v(xbuf.tail_switch)
let vbp_drop_v = v(vdd) - v(xbuf.vbp)
let pair_ma = 1000*abs(@n.xbuf.xrtail.nr1[ibody])
let follower_ma = 1000*abs(@n.xbuf.xrsinkp.nr1[ibody])
let bias_ma = 1000*(abs(@n.xbuf.xrfeed.nr1[ibody]) + abs(@n.xbuf.xrtop.nr1[ibody]))
let run_ma = -1000*i(vdd)
let vbc_pair_v = v(xbuf.base_p) - v(lo_n)
print drop_v tail_v tail_switch_v vbp_drop_v vbc_pair_v pair_ma follower_ma bias_ma run_ma

* ---------------------------------------------------------------- core on, pair off
alterparam pair_on=0
reset
op
let wait_ma = -1000*i(vdd)
let dump_ma = 1000*abs(@n.xbuf.xrdump.nr1[ibody])
let step_ma = op1.run_ma - wait_ma
print wait_ma dump_ma step_ma

* ---------------------------------------------------------------- en low
* Idle current from a transient, never from the operating point alone.
alterparam core_on=0
alterparam core_drop=0
reset
tran 0.1n 200n
let idle = 0
meas tran idle avg i(vdd) from=100n to=200n
let idle_ua = -1e6*idle
print idle_ua
.endc
.end
