vco24 tuning network settling at core enable and its device voltages
* ----------------------------------------------------------------------------
* startup.sp   tank-capacitance nodes after enable, thin-oxide voltage
* ----------------------------------------------------------------------------
* Bias, core, inductors, tuning and the buffer into 100 ohm, from power-down.
* Core enable at 1 ns, a 2 mA, 8 ps seed across the tank 3 ns later, about
* 40 mV, from which the swing grows as it would from noise, and power-down
* again at 46 ns. Each node is averaged over 20 whole periods of
* the tank from the first rising crossing in every 1 ns window, so the swing
* on it cancels. Its final value is the mean of the windows from 35 to 44 ns
* after enable.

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
ven    en_s    0       pwl(0 0 1n 0 1.05n {vdd_dig} 46n {vdd_dig} 46.05n 0)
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

* ---------------------------------------------------------------- seed
iseed  tank_n  tank_p  pulse(0 2m 4n 2p 2p 8p 1)

.save v(tank_p) v(tank_n) v(vb1) v(vtune) v(xtune.band_n) v(xtune.gate_n) v(xtune.gate_p) v(xtune.sw_n) v(xtune.sw_p) i(vdig)
.option klu

.control
tran 0.5p 52n 0 0.5p
let tank = v(tank_p) - v(tank_n)

* ---------------------------------------------------------------- window means
let windows = 39
let start = vector(windows)
let freq = vector(windows)
let mean_gate_p = vector(windows)
let mean_gate_n = vector(windows)
let mean_sw_p = vector(windows)
let mean_sw_n = vector(windows)
let mean_band_n = vector(windows)
let mean_vb1 = vector(windows)
let k = 0
while k < windows
  let start[k] = 6n + k*1n
  let from = start[k]
  meas tran t_a when tank=0 rise=1 td=$&from
  meas tran t_b when tank=0 rise=21 td=$&from
  let freq[k] = 20/(t_b - t_a)
  meas tran m avg v(xtune.gate_p) from=$&t_a to=$&t_b
  let mean_gate_p[k] = m
  meas tran m avg v(xtune.gate_n) from=$&t_a to=$&t_b
  let mean_gate_n[k] = m
  meas tran m avg v(xtune.sw_p) from=$&t_a to=$&t_b
  let mean_sw_p[k] = m
  meas tran m avg v(xtune.sw_n) from=$&t_a to=$&t_b
  let mean_sw_n[k] = m
  meas tran m avg v(xtune.band_n) from=$&t_a to=$&t_b
  let mean_band_n[k] = m
  meas tran m avg v(vb1) from=$&t_a to=$&t_b
  let mean_vb1[k] = m
  let k = k + 1
end

* ---------------------------------------------------------------- settling
* The settle time is the end of the last window out of tolerance, less the
* enable time, which is the window's start. A node within tolerance in
* every window reads 5 ns, the end of the first.
let late = start ge 36n
let count = mean(late)
let final = mean(mean_gate_p*late)/count
let outside = abs(mean_gate_p - final) gt 1m
let settle_gate_p = vecmax(outside*start)*1e9
if settle_gate_p < 5
  let settle_gate_p = 5
end
echo "settle_gate_p_ns = $&settle_gate_p"

let final = mean(mean_gate_n*late)/count
let outside = abs(mean_gate_n - final) gt 1m
let settle_gate_n = vecmax(outside*start)*1e9
if settle_gate_n < 5
  let settle_gate_n = 5
end
echo "settle_gate_n_ns = $&settle_gate_n"

let final = mean(mean_sw_p*late)/count
let outside = abs(mean_sw_p - final) gt 1m
let settle_sw_p = vecmax(outside*start)*1e9
if settle_sw_p < 5
  let settle_sw_p = 5
end
echo "settle_sw_p_ns = $&settle_sw_p"

let final = mean(mean_sw_n*late)/count
let outside = abs(mean_sw_n - final) gt 1m
let settle_sw_n = vecmax(outside*start)*1e9
if settle_sw_n < 5
  let settle_sw_n = 5
end
echo "settle_sw_n_ns = $&settle_sw_n"

let final = mean(mean_band_n*late)/count
let outside = abs(mean_band_n - final) gt 1m
let settle_band_n = vecmax(outside*start)*1e9
if settle_band_n < 5
  let settle_band_n = 5
end
echo "settle_band_n_ns = $&settle_band_n"

let final = mean(mean_vb1*late)/count
let outside = abs(mean_vb1 - final) gt 1m
let settle_vb1 = vecmax(outside*start)*1e9
if settle_vb1 < 5
  let settle_vb1 = 5
end
echo "settle_vb1_ns = $&settle_vb1"

let final = mean(freq*late)/count
let outside = abs(freq - final) gt 5e6
let freq_settle = vecmax(outside*start)*1e9
if freq_settle < 5
  let freq_settle = 5
end
let final_ghz = final/1e9
echo "freq_settle_ns = $&freq_settle"
echo "f_final_ghz = $&final_ghz"
compose settles values settle_gate_p settle_gate_n settle_sw_p settle_sw_n settle_band_n
let settle = vecmax(settles)
echo "settle_ns = $&settle"

* ---------------------------------------------------------------- device voltages
* Every pair of terminals of each thin-oxide MOS, in three spans: power-down
* and enable, running, and power-down again.
let span_a = time le 10n
let span_b = (time gt 10n) and (time le 45n)
let span_c = time gt 45n
let pair = abs(v(xtune.gate_p) - v(vtune))
let vox_xmv_p_0_a = vecmax(pair*span_a)
let vox_xmv_p_0_b = vecmax(pair*span_b)
let vox_xmv_p_0_c = vecmax(pair*span_c)
let pair = abs(v(xtune.gate_p))
let vox_xmv_p_1_a = vecmax(pair*span_a)
let vox_xmv_p_1_b = vecmax(pair*span_b)
let vox_xmv_p_1_c = vecmax(pair*span_c)
let pair = abs(v(vtune))
let vox_xmv_p_2_a = vecmax(pair*span_a)
let vox_xmv_p_2_b = vecmax(pair*span_b)
let vox_xmv_p_2_c = vecmax(pair*span_c)
let pair = abs(v(xtune.gate_n) - v(vtune))
let vox_xmv_n_0_a = vecmax(pair*span_a)
let vox_xmv_n_0_b = vecmax(pair*span_b)
let vox_xmv_n_0_c = vecmax(pair*span_c)
let pair = abs(v(xtune.gate_n))
let vox_xmv_n_1_a = vecmax(pair*span_a)
let vox_xmv_n_1_b = vecmax(pair*span_b)
let vox_xmv_n_1_c = vecmax(pair*span_c)
let pair = abs(v(vtune))
let vox_xmv_n_2_a = vecmax(pair*span_a)
let vox_xmv_n_2_b = vecmax(pair*span_b)
let vox_xmv_n_2_c = vecmax(pair*span_c)
let pair = abs(v(xtune.sw_p) - v(xtune.band_n))
let vox_xmsw_0_a = vecmax(pair*span_a)
let vox_xmsw_0_b = vecmax(pair*span_b)
let vox_xmsw_0_c = vecmax(pair*span_c)
let pair = abs(v(xtune.sw_n) - v(xtune.band_n))
let vox_xmsw_1_a = vecmax(pair*span_a)
let vox_xmsw_1_b = vecmax(pair*span_b)
let vox_xmsw_1_c = vecmax(pair*span_c)
let pair = abs(v(xtune.sw_p) - v(xtune.sw_n))
let vox_xmsw_2_a = vecmax(pair*span_a)
let vox_xmsw_2_b = vecmax(pair*span_b)
let vox_xmsw_2_c = vecmax(pair*span_c)
let pair = abs(v(xtune.band_n))
let vox_xmsw_3_a = vecmax(pair*span_a)
let vox_xmsw_3_b = vecmax(pair*span_b)
let vox_xmsw_3_c = vecmax(pair*span_c)
let pair = abs(v(xtune.sw_p))
let vox_xmsw_4_a = vecmax(pair*span_a)
let vox_xmsw_4_b = vecmax(pair*span_b)
let vox_xmsw_4_c = vecmax(pair*span_c)
let pair = abs(v(xtune.sw_n))
let vox_xmsw_5_a = vecmax(pair*span_a)
let vox_xmsw_5_b = vecmax(pair*span_b)
let vox_xmsw_5_c = vecmax(pair*span_c)
compose all_a values vox_xmv_p_0_a vox_xmv_p_1_a vox_xmv_p_2_a vox_xmv_n_0_a vox_xmv_n_1_a vox_xmv_n_2_a vox_xmsw_0_a vox_xmsw_1_a vox_xmsw_2_a vox_xmsw_3_a vox_xmsw_4_a vox_xmsw_5_a
let vox_enable = vecmax(all_a)
echo "vox_enable_v = $&vox_enable"
compose all_b values vox_xmv_p_0_b vox_xmv_p_1_b vox_xmv_p_2_b vox_xmv_n_0_b vox_xmv_n_1_b vox_xmv_n_2_b vox_xmsw_0_b vox_xmsw_1_b vox_xmsw_2_b vox_xmsw_3_b vox_xmsw_4_b vox_xmsw_5_b
let vox_running = vecmax(all_b)
echo "vox_running_v = $&vox_running"
compose all_c values vox_xmv_p_0_c vox_xmv_p_1_c vox_xmv_p_2_c vox_xmv_n_0_c vox_xmv_n_1_c vox_xmv_n_2_c vox_xmsw_0_c vox_xmsw_1_c vox_xmsw_2_c vox_xmsw_3_c vox_xmsw_4_c vox_xmsw_5_c
let vox_disable = vecmax(all_c)
echo "vox_disable_v = $&vox_disable"
compose dev_xmv_p values vox_xmv_p_0_a vox_xmv_p_0_b vox_xmv_p_0_c vox_xmv_p_1_a vox_xmv_p_1_b vox_xmv_p_1_c vox_xmv_p_2_a vox_xmv_p_2_b vox_xmv_p_2_c
let vox_xmv_p = vecmax(dev_xmv_p)
echo "vox_xmv_p_v = $&vox_xmv_p"
compose dev_xmv_n values vox_xmv_n_0_a vox_xmv_n_0_b vox_xmv_n_0_c vox_xmv_n_1_a vox_xmv_n_1_b vox_xmv_n_1_c vox_xmv_n_2_a vox_xmv_n_2_b vox_xmv_n_2_c
let vox_xmv_n = vecmax(dev_xmv_n)
echo "vox_xmv_n_v = $&vox_xmv_n"
compose dev_xmsw values vox_xmsw_0_a vox_xmsw_0_b vox_xmsw_0_c vox_xmsw_1_a vox_xmsw_1_b vox_xmsw_1_c vox_xmsw_2_a vox_xmsw_2_b vox_xmsw_2_c vox_xmsw_3_a vox_xmsw_3_b vox_xmsw_3_c vox_xmsw_4_a vox_xmsw_4_b vox_xmsw_4_c vox_xmsw_5_a vox_xmsw_5_b vox_xmsw_5_c
let vox_xmsw = vecmax(dev_xmsw)
echo "vox_xmsw_v = $&vox_xmsw"
compose vox_all values vox_enable vox_running vox_disable
let vox_peak = vecmax(vox_all)
echo "vox_peak_v = $&vox_peak"

* ---------------------------------------------------------------- supply
meas tran idig avg i(vdig) from=36n to=45n
let idd_dig_ma = -idig*1e3
echo "idd_dig_ma = $&idd_dig_ma"
.endc
.end
