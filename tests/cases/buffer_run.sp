vco24_buffer running into the 100 ohm LO load
* ----------------------------------------------------------------------------
* buffer_run.sp   LO power, current and device voltage while running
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
.param f0 = 24e9

vdd       vdd      0  {supply}
ven       buf_en   0  {logic}

* Core collectors: 25 ohm rppd loads in the core, so 25 ohm per side here.
vcorep    core_p   0  sin({core_dc} {swing} {f0} 0 0 0)
vcoren    core_n   0  sin({core_dc} {swing} {f0} 0 0 180)
rcorep    core_p   in_p  25
rcoren    core_n   in_n  25

* Bias cell stand-in: ideal level behind 200 ohm.
vbias     bias     0  {supply - vbp_offset}
rbias     bias     vbp   200

rlo       lo_p     lo_n  100

xbuffer   vdd 0 in_p in_n vbp buf_en lo_p lo_n vco24_buffer

.options reltol=1e-4

* ---------------------------------------------------------------- analysis
* 10 ns lets the coupling caps settle (4 kohm feeds); the tone is taken over
* the last 2 ns, 48 whole periods.
.control
save v(lo_p) v(lo_n) v(vdd) i(vdd) i(vbias) v(xbuffer.follower_p) v(xbuffer.follower_n) v(xbuffer.tail) v(xbuffer.tail_switch) v(xbuffer.base_p) v(xbuffer.base_n)
tran 0.25p 10n 0 0.25p

let lo_ic = -1e30
let lo_is = -1e30
let idd_ma = -1e30
let ivbp_ua = -1e30
let vce_follower_p = -1e30
let vce_follower_n = -1e30
let vce_pair_p = -1e30
let vce_pair_n = -1e30
let tail_avg = -1e30
let tail_min = -1e30
let vbc_pair_max = -1e30
let tail_switch_v = -1e30

let lo = v(lo_p) - v(lo_n)
let phase = 2*pi*24e9*time
let lo_cos = lo*cos(phase)
let lo_sin = lo*sin(phase)
meas tran lo_ic integ lo_cos from=8n to=10n
meas tran lo_is integ lo_sin from=8n to=10n

meas tran idd_ma avg i(vdd) from=8n to=10n
meas tran ivbp_ua avg i(vbias) from=8n to=10n

let vce_fp = v(vdd) - v(xbuffer.follower_p)
let vce_fn = v(vdd) - v(xbuffer.follower_n)
let vce_pp = v(lo_n) - v(xbuffer.tail)
let vce_pn = v(lo_p) - v(xbuffer.tail)
let vbc_p = v(xbuffer.base_p) - v(lo_n)
meas tran vce_follower_p max vce_fp from=0 to=10n
meas tran vce_follower_n max vce_fn from=0 to=10n
meas tran vce_pair_p max vce_pp from=0 to=10n
meas tran vce_pair_n max vce_pn from=0 to=10n
meas tran vbc_pair_max max vbc_p from=8n to=10n
meas tran tail_avg avg v(xbuffer.tail) from=8n to=10n
meas tran tail_min min v(xbuffer.tail) from=8n to=10n
meas tran tail_switch_v avg v(xbuffer.tail_switch) from=8n to=10n

* every measure must have replaced its sentinel, and the run must have
* reached its end, since a window past the data averages to zero
let failed = 0
let run_end = -1e30
let run_end = time[length(time) - 1]
if run_end < 0.999*10n
  echo "transient ended early"
  let failed = failed + 1
end
foreach name lo_ic lo_is idd_ma ivbp_ua vce_follower_p vce_follower_n vce_pair_p vce_pair_n vbc_pair_max tail_avg tail_min tail_switch_v
  let value = $name
  if value < -1e29
    echo "measure failed: $name"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let lo_amp = 2/2n*sqrt(lo_ic^2 + lo_is^2)
let lo_dbm = 10*log10(lo_amp^2/(2*100)/1m)
let idd_ma = -1e3*idd_ma
let ivbp_ua = -1e6*ivbp_ua
print lo_dbm lo_amp idd_ma ivbp_ua
print vce_follower_p vce_follower_n vce_pair_p vce_pair_n vbc_pair_max
print tail_avg tail_min tail_switch_v
quit 0
.endc

.end
