vco24_buffer turn-on while the core runs, then power-down entry
* ----------------------------------------------------------------------------
* buffer_turnon.sp   enable edges, device voltage and turn-on delay
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- corner
* Other corners replace this section with their row below. vbp_offset is
* vdd less the bias level asked of vco24_bias. The 1.5 V device limit is
* checked again at supply = 2.625, core_dc keeping its distance under it.
*   corner   mos     res  cap  hbt  temp  supply  logic  core_dc  swing  vbp_offset
*   tt       mos_tt  typ  typ  typ    27  2.5     1.2    2.35     0.15   0.62
*   ss_cold  mos_ss  wcs  wcs  wcs   -40  2.375   1.08   2.21     0.12   0.57
*   ff_hot   mos_ff  bcs  bcs  bcs    85  2.625   1.32   2.49     0.15   0.70
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
.param supply = 2.5  logic = 1.2  core_dc = 2.35  swing = 0.15  vbp_offset = 0.62

.include ../../spice/vco24_buffer.sp

* ---------------------------------------------------------------- bench
.param f0 = 24e9  t_on = 2n  t_off = 16n  t_end = 22n  edge = 100p  keep = 1.5

vdd       vdd      0  {supply}

* buf_en from a 1.2 V cell: 100 ps edges behind 50 ohm.
ven       en_src   0  pwl(0 0 {t_on} 0 {t_on+edge} {logic} {t_off} {logic} {t_off+edge} 0)
ren       en_src   buf_en  50

* Core collectors behind 25 ohm. At t_off the core stops with the buffer, so
* they return to vdd and the swing ends.
vstop     stop     0  pwl(0 0 {t_off} 0 {t_off+edge} 1)
bcorep    core_p   0  v = (1 - v(stop))*({core_dc} + {swing}*sin(2*pi*{f0}*time)) + v(stop)*{supply}
bcoren    core_n   0  v = (1 - v(stop))*({core_dc} - {swing}*sin(2*pi*{f0}*time)) + v(stop)*{supply}
rcorep    core_p   in_p  25
rcoren    core_n   in_n  25

* Bias cell stand-in: 200 ohm source. At t_off it steps to the keeper level
* in 100 ps, the worst case for the order of turn-off.
vbias     bias     0  pwl(0 {supply-vbp_offset} {t_off} {supply-vbp_offset} {t_off+edge} {keep})
rbias     bias     vbp   200

rlo       lo_p     lo_n  100

xbuffer   vdd 0 in_p in_n vbp buf_en lo_p lo_n vco24_buffer

.options reltol=1e-4

* ---------------------------------------------------------------- analysis
.control
save v(lo_p) v(lo_n) v(vdd) v(vbp) v(buf_en) v(xbuffer.follower_p) v(xbuffer.follower_n) v(xbuffer.tail) v(xbuffer.follow_on) v(xbuffer.tail_on)
tran 0.25p 22n 0 0.25p

let half = v(vdd)[0]/2
let half_logic = vecmax(v(buf_en))/2

let vce_follower_p = -1e30
let vce_follower_n = -1e30
let vce_pair_p = -1e30
let vce_pair_n = -1e30
let t_en_rise = -1e30
let t_en_fall = -1e30
let t_follow = -1e30
let t_tail = -1e30
let t_tail_off = -1e30
let vbp_min = -1e30
let lo_ic = -1e30
let lo_is = -1e30

let vce_fp = v(vdd) - v(xbuffer.follower_p)
let vce_fn = v(vdd) - v(xbuffer.follower_n)
let vce_pp = v(lo_n) - v(xbuffer.tail)
let vce_pn = v(lo_p) - v(xbuffer.tail)
meas tran vce_follower_p max vce_fp from=0 to=22n
meas tran vce_follower_n max vce_fn from=0 to=22n
meas tran vce_pair_p max vce_pp from=0 to=22n
meas tran vce_pair_n max vce_pn from=0 to=22n

meas tran t_en_rise when v(buf_en)=half_logic rise=1
meas tran t_en_fall when v(buf_en)=half_logic fall=1
meas tran t_follow when v(xbuffer.follow_on)=half rise=1
meas tran t_tail when v(xbuffer.tail_on)=half rise=1
meas tran t_tail_off when v(xbuffer.tail_on)=half fall=1
meas tran vbp_min min v(vbp) from=2n to=14n

* tone over 2 ns (48 periods) just before turn-off
let lo = v(lo_p) - v(lo_n)
let phase = 2*pi*24e9*time
let lo_cos = lo*cos(phase)
let lo_sin = lo*sin(phase)
meas tran lo_ic integ lo_cos from=14n to=16n
meas tran lo_is integ lo_sin from=14n to=16n

* every measure must have replaced its sentinel, and the run must have
* reached its end, since a window past the data averages to zero
let failed = 0
let run_end = -1e30
let run_end = time[length(time) - 1]
if run_end < 0.999*22n
  echo "transient ended early"
  let failed = failed + 1
end
foreach name vce_follower_p vce_follower_n vce_pair_p vce_pair_n t_en_rise t_en_fall t_follow t_tail t_tail_off vbp_min lo_ic lo_is
  let value = $name
  if value < -1e29
    echo "measure failed: $name"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let follow_delay_ns = 1e9*(t_follow - t_en_rise)
let tail_delay_ns = 1e9*(t_tail - t_en_rise)
let tail_off_ns = 1e9*(t_tail_off - t_en_fall)
let lo_dbm = 10*log10((2/2n*sqrt(lo_ic^2 + lo_is^2))^2/(2*100)/1m)
print vce_follower_p vce_follower_n vce_pair_p vce_pair_n
print follow_delay_ns tail_delay_ns tail_off_ns vbp_min lo_dbm
quit 0
.endc

.end
