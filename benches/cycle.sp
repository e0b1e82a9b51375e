vco24 enable, disable and enable again
* ----------------------------------------------------------------------------
* cycle.sp   device voltages through a whole duty cycle
* ----------------------------------------------------------------------------
* en rises at 2.6 ns, falls at 52.6 ns, stays low for 300 ns and rises again
* at 352.6 ns; the run ends 25 ns after the second core enable. Every edge
* follows a falling clk edge by 0.1 ns. The peak voltages are taken over the
* whole run, turn-off and turn-on included.

.include ../spice/vco24.sp
.include ../spice/vco24_seq.sp
.include ../spice/vco24_bias.sp
.include ../spice/vco24_core.sp
.include ../spice/vco24_ind.sp
.include ../spice/vco24_tune.sp
.include ../spice/vco24_buffer.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=2.5 vdd_dig=1.2
.param band=0 vtune=0

* ---------------------------------------------------------------- supplies
vdd    vdd_s  0 {vdd}
rdd    vdd_s  vdd 0.5
vdig   vdig_s 0 {vdd_dig}
rdig   vdig_s vdd_dig 0.5

* ---------------------------------------------------------------- reference current
iref_ref ref_d 0 200u
xmref  ref_d ref_d vdd vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout  iref  ref_d vdd vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- clock and controls
vclk   clk_s  0 pulse({vdd_dig} 0 2.5n 50p 50p 12.45n 25n)
rclk   clk_s  clk 50
vrst   rst_s  0 pwl(0 0 1n 0 1.05n {vdd_dig})
rrst   rst_s  rst_n 50
ven    en_s   0 pwl(0 0 2.6n 0 2.65n {vdd_dig} 52.6n {vdd_dig} 52.65n 0 352.6n 0 352.65n {vdd_dig})
ren    en_s   en 50
vband  band_s 0 {band*vdd_dig}
rband  band_s band 50
vtn    vtune_s 0 {vtune}
rtn    vtune_s vtune 100

* ---------------------------------------------------------------- macro and LO load
xdut   vdd vdd_dig 0 iref clk rst_n en band vtune lo_p lo_n ready vco24
rload  lo_p lo_n 100
cready ready 0 50f

* ---------------------------------------------------------------- start-up noise
.include startup_noise.inc
xnoise1 xdut.tank_p xdut.tank_n startup_noise_14n
xnoise2 xdut.tank_p xdut.tank_n startup_noise_364n

* ---------------------------------------------------------------- device voltages
.include probes_hbt.inc
.include probes_mos.inc

* a save command in .control would drop the probes' .save lines
.save v(xdut.tank_p) v(xdut.tank_n)
.option klu
.control
tran 1p 390n 0 1.9p
.endc
.end
