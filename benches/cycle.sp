vco24 enable, a one-period enable and enable again
* ----------------------------------------------------------------------------
* cycle.sp   device voltages through a whole duty cycle
* ----------------------------------------------------------------------------
* en rises at 2.6 ns and falls at 77.6 ns, after ready. It is then high for
* one clock period, from 102.6 to 127.6 ns, so the core starts at 115 ns and
* is stopped 12.6 ns later, and rises again at 152.6 ns: the core restarts
* at 165 ns and the buffer at 190 ns, and the run ends at 200 ns. Every edge follows a falling clk edge by 0.1 ns. The peak voltages
* are taken over the whole run, turn-off and turn-on included.

.include ../spice/vco24.sp
.include ../spice/vco24_seq.sp
.include ../spice/vco24_bias.sp
.include ../spice/vco24_core.sp
.include ../spice/vco24_core_wiring.inc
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
xmref  ref_d ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmout  iref  ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ---------------------------------------------------------------- clock and controls
* The clock and controls have tanh edges, which set no breakpoints. With
* the step pinned, the time grid reached a source's corner 5e-23 to 5e-21 s
* short of it, and ngspice stopped there on a step of 6e-25 s.
bclk   clk_s  0 v = {vdd_dig/2} * (1 - tanh(175 * sin(6.2831853 * 40e6 * (time - 2.5n))))
rclk   clk_s  clk 50
brst   rst_s  0 v = {vdd_dig} * step(1.025n)
rrst   rst_s  rst_n 50
ben    en_s   0 v = {vdd_dig} * (step(2.625n) - step(77.625n) + step(102.625n)
+                               - step(127.625n) + step(152.625n))
.func step(t0) = 0.5 * (1 + tanh((time - t0) / 18p))
ren    en_s   en 50
vband  band_s 0 {band*vdd_dig}
rband  band_s band 50
vtn    vtune_s 0 {vtune}
rtn    vtune_s vtune 100

* ---------------------------------------------------------------- macro and LO load
xdut   vdd vdd_dig 0 iref clk rst_n en band vtune lo_p lo_n ready vco24
rload  lo_p lo_n 100
cready ready 0 50f

* ---------------------------------------------------------------- start-up kicks
* A 10 ps Gaussian current of 0.1 mA across the tank 1 ns after each core
* enable starts the oscillator. It has no corners, while the start-up noise
* put 4800 breakpoints into the three windows of this run.
bkick xdut.tank_n xdut.tank_p i = 0.1m * (kick(16n) + kick(116n) + kick(166n))
.func kick(t0) = exp(-(time - t0) * (time - t0) / 1e-22)

* ---------------------------------------------------------------- saved nets
* A save command in .control would drop these .save lines.
.include probes.inc
.save v(xdut.tank_p) v(xdut.tank_n)
.option klu

* The 1.44 ps step samples a 24 GHz crest within 0.6% of the swing.
.control
set xtrtol=7
tran 1.44p 200n 0 1.44p
rusage time tranpoints traniter
write cycle.raw
.endc
.end
