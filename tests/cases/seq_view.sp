vco24_seq view through the kit cells, enable, power-down and restart
* ----------------------------------------------------------------------------
* seq_view.sp   sequencer view with real edges and loads
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- models
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/vco24_seq.sp

* ---------------------------------------------------------------- supplies
.param vdd_dig = 1.2
vdig vdd_dig 0 {vdd_dig}

* ---------------------------------------------------------------- stimulus
* clk rises at 0, 25n, 50n ... and falls at 12.5n, 37.5n ...
* en is launched on the falling edges at 12.5n and 112.5n and dropped on the
* falling edge at 87.5n, so it is low for exactly one period before restart.
vclk   clk_src   0 pulse(0 {vdd_dig} 0 50p 50p 12.45n 25n)
vrst_n rst_n_src 0 pwl(0 0 5n 0 5.05n {vdd_dig})
ven    en_src    0 pwl(0 0 12.5n 0 12.55n {vdd_dig} 87.5n {vdd_dig} 87.55n 0
+                      112.5n 0 112.55n {vdd_dig})
vband  band_src  0 pwl(0 {vdd_dig} 50n {vdd_dig} 50.05n 0 140n 0 140.05n {vdd_dig})
rclk   clk_src   clk   50
rrst_n rst_n_src rst_n 50
ren    en_src    en    50
rband  band_src  band  50

* ---------------------------------------------------------------- sequencer
xseq vdd_dig 0 clk rst_n en band bias_en core_en buf_en band_q ready vco24_seq

* ---------------------------------------------------------------- loads
cbias_en bias_en 0 300f
ccore_en core_en 0 300f
cbuf_en  buf_en  0 300f
cband_q  band_q  0 50f
cready   ready   0 50f

* ---------------------------------------------------------------- analysis
.options method=gear reltol=1e-4
.save v(en) v(band) v(bias_en) v(core_en) v(buf_en) v(band_q) v(ready)
.tran 10p 185n

* ---------------------------------------------------------------- reset
.meas tran reset_bias_en_v   find v(bias_en) at=4n
.meas tran reset_ready_v     find v(ready)   at=4n
.meas tran reset_band_q_v    find v(band_q)  at=4n

* ---------------------------------------------------------------- enable
.meas tran bias_en_s         trig v(en) val={vdd_dig/2} rise=1 targ v(bias_en) val={vdd_dig/2} rise=1
.meas tran core_en_s         trig v(en) val={vdd_dig/2} rise=1 targ v(core_en) val={vdd_dig/2} rise=1
.meas tran buf_en_s          trig v(en) val={vdd_dig/2} rise=1 targ v(buf_en)  val={vdd_dig/2} rise=1
.meas tran ready_s           trig v(en) val={vdd_dig/2} rise=1 targ v(ready)   val={vdd_dig/2} rise=1

* ---------------------------------------------------------------- band
* band falls at 50n while running and must hold, then follows once en is low
.meas tran band_follow_v     find v(band_q) at=10n
.meas tran band_hold_v       find v(band_q) at=80n
.meas tran band_low_v        find v(band_q) at=100n
.meas tran band_late_v       find v(band_q) at=180n

* ---------------------------------------------------------------- power-down
.meas tran bias_en_off_s     trig v(en) val={vdd_dig/2} fall=1 targ v(bias_en) val={vdd_dig/2} fall=1
.meas tran core_en_off_s     trig v(en) val={vdd_dig/2} fall=1 targ v(core_en) val={vdd_dig/2} fall=1
.meas tran buf_en_off_s      trig v(en) val={vdd_dig/2} fall=1 targ v(buf_en)  val={vdd_dig/2} fall=1
.meas tran ready_off_s       trig v(en) val={vdd_dig/2} fall=1 targ v(ready)   val={vdd_dig/2} fall=1

* ---------------------------------------------------------------- restart
.meas tran restart_bias_en_s trig v(en) val={vdd_dig/2} rise=2 targ v(bias_en) val={vdd_dig/2} rise=2
.meas tran restart_buf_en_s  trig v(en) val={vdd_dig/2} rise=2 targ v(buf_en)  val={vdd_dig/2} rise=2
.meas tran restart_ready_s   trig v(en) val={vdd_dig/2} rise=2 targ v(ready)   val={vdd_dig/2} rise=2

* ---------------------------------------------------------------- in ns
.meas tran bias_en_ns        param='bias_en_s*1e9'
.meas tran buf_en_ns         param='buf_en_s*1e9'
.meas tran ready_ns          param='ready_s*1e9'
.meas tran restart_ready_ns  param='restart_ready_s*1e9'
.meas tran off_max_ns        param='max(max(bias_en_off_s, core_en_off_s), max(buf_en_off_s, ready_off_s))*1e9'

.end
