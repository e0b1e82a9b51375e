vco24 whole macro from enable to ready
* ----------------------------------------------------------------------------
* system.sp   start-up, ready, LO power and device voltage
* ----------------------------------------------------------------------------
* The sequencer, bias, core, tuning and buffer into 100 ohm, from en low.
* en is launched 0.1 ns after a falling clk edge; the next rising edge at
* 15 ns is core enable, and the run ends 80.5 ns later.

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
* pmos mirror at vdd, as the chip's reference block would source it; the
* long channel keeps it within 0.5% from 0.5 to 1.5 V at the pin
iref_ref ref_d 0 200u
xmref  ref_d  ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmout  iref_s ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
viref  iref_s iref 0

* ---------------------------------------------------------------- clock and controls
* 40 MHz, 50 ps edges, 50 ohm sources
* The clock and controls have tanh edges, which set no breakpoints. With
* the step pinned, the time grid reached a source's corner 5e-23 to 5e-21 s
* short of it, and ngspice stopped there on a step of 6e-25 s.
bclk   clk_s  0 v = {vdd_dig/2} * (1 - tanh(175 * sin(6.2831853 * 40e6 * (time - 2.5n))))
rclk   clk_s  clk 50
brst   rst_s  0 v = {vdd_dig} * step(1.025n)
rrst   rst_s  rst_n 50
ben    en_s   0 v = {vdd_dig} * step(2.625n)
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

* ---------------------------------------------------------------- start-up noise
* Seeded Gaussian current across the tank from 14 to 22 ns, around core
* enable at 15 ns, sized from the tank's noise current in .noise at tt
.include startup_noise.inc
xnoise xdut.tank_p xdut.tank_n startup_noise_14n

* ---------------------------------------------------------------- saved nets
* A save command in .control would drop these .save lines.
.include probes.inc
.save v(en) v(xdut.core_en) v(ready) v(xdut.tank_p) v(xdut.tank_n) v(lo_p) v(lo_n)
.save v(vdd_s) v(vdig_s) i(vdd) i(vdig) i(viref) @q.xdut.xbias.xq_replica.qnpn13g2[ic]
.save v(xdut.xbuf.tail)
.option klu

* The sequencer's XSPICE model sets trtol to 1, which rejects many steps;
* xtrtol restores it. The pinned step is 0.48 ps, not a divisor of the
* source edges: a step that divides them reaches each edge a hair short of
* it, and ngspice then stops on a step near 1e-22 s.
.control
set xtrtol=7
tran 0.48p 95.5n 0 0.48p
rusage time tranpoints traniter
write system.raw
.endc
.end
