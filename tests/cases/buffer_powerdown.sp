vco24_buffer in power-down with the core off
* ----------------------------------------------------------------------------
* buffer_powerdown.sp   idle current and device voltage in power-down
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- corner
* Other corners replace this section with their row below. core_dc, swing
* and vbp_offset are unused here and kept so that every buffer deck shares
* one corner table. The 1.5 V device limit is checked again at
* supply = 2.625.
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
vdd       vdd      0  {supply}
ven       buf_en   0  0

* Core off: its collectors rest at vdd through their 25 ohm loads.
rcorep    vdd      in_p  25
rcoren    vdd      in_n  25

* Keeper stand-in: 1.5 V behind 650 kohm, the Thevenin of an rhigh ladder
* drawing under 1 uA from vdd.
vkeep     keep     0  1.5
rkeep     keep     vbp   650k

rlo       lo_p     lo_n  100

xbuffer   vdd 0 in_p in_n vbp buf_en lo_p lo_n vco24_buffer

.options reltol=1e-4

* ---------------------------------------------------------------- analysis
* Idle current is read from a transient, never from the operating point alone.
.control
save v(lo_p) v(lo_n) v(vdd) v(vbp) i(vdd) i(vkeep) v(xbuffer.follower_p) v(xbuffer.follower_n) v(xbuffer.tail) v(xbuffer.base_p) v(xbuffer.enable_b) v(xbuffer.tail_on)
tran 10p 20n 0 10p

let idd_ua = -1e30
let ivbp_na = -1e30
let vce_follower_p = -1e30
let vce_follower_n = -1e30
let vce_pair_p = -1e30
let vce_pair_n = -1e30
let vbp_level = -1e30
let tail_level = -1e30
let enable_b_level = -1e30
let tail_on_level = -1e30

meas tran idd_ua avg i(vdd) from=10n to=20n
meas tran ivbp_na avg i(vkeep) from=10n to=20n

let vce_fp = v(vdd) - v(xbuffer.follower_p)
let vce_fn = v(vdd) - v(xbuffer.follower_n)
let vce_pp = v(lo_n) - v(xbuffer.tail)
let vce_pn = v(lo_p) - v(xbuffer.tail)
meas tran vce_follower_p max vce_fp from=0 to=20n
meas tran vce_follower_n max vce_fn from=0 to=20n
meas tran vce_pair_p max vce_pp from=0 to=20n
meas tran vce_pair_n max vce_pn from=0 to=20n
meas tran vbp_level avg v(vbp) from=10n to=20n
meas tran tail_level avg v(xbuffer.tail) from=10n to=20n
meas tran enable_b_level avg v(xbuffer.enable_b) from=10n to=20n
meas tran tail_on_level avg v(xbuffer.tail_on) from=10n to=20n

* every measure must have replaced its sentinel, and the run must have
* reached its end, since a window past the data averages to zero
let failed = 0
let run_end = -1e30
let run_end = time[length(time) - 1]
if run_end < 0.999*20n
  echo "transient ended early"
  let failed = failed + 1
end
foreach name idd_ua ivbp_na vce_follower_p vce_follower_n vce_pair_p vce_pair_n vbp_level tail_level enable_b_level tail_on_level
  let value = $name
  if value < -1e29
    echo "measure failed: $name"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let idd_ua = -1e6*idd_ua
let ivbp_na = -1e9*ivbp_na
print idd_ua ivbp_na
print vce_follower_p vce_follower_n vce_pair_p vce_pair_n
print vbp_level tail_level enable_b_level tail_on_level
quit 0
.endc

.end
