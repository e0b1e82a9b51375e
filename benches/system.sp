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
* pmos mirror at vdd, as the chip's reference block would source it
iref_ref ref_d 0 200u
xmref  ref_d ref_d vdd vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmout  iref  ref_d vdd vdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* ---------------------------------------------------------------- clock and controls
* 40 MHz, 50 ps edges, 50 ohm sources
vclk   clk_s  0 pulse({vdd_dig} 0 2.5n 50p 50p 12.45n 25n)
rclk   clk_s  clk 50
vrst   rst_s  0 pwl(0 0 1n 0 1.05n {vdd_dig})
rrst   rst_s  rst_n 50
ven    en_s   0 pwl(0 0 2.6n 0 2.65n {vdd_dig})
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
* enable at 15 ns, sized near the tank's own white noise from .noise at tt
* (see startup_noise.py).
.include startup_noise.inc
xnoise xdut.tank_p xdut.tank_n startup_noise_14n

* ---------------------------------------------------------------- device voltages
.include probes_hbt.inc

* ---------------------------------------------------------------- LO buffer tail headroom
.save v(xdut.xbuf.tail)
.meas tran buffer_tail_min_v min v(xdut.xbuf.tail) from=85.5n to=95.5n

* a save command in .control would drop the probes' .save lines
.save v(en) v(xdut.core_en) v(ready) v(xdut.tank_p) v(xdut.tank_n) v(lo_p) v(lo_n) i(vdd) i(vdig) v(vdd_s) v(vdig_s)
.option klu
* The pinned step is 0.24 ps, not 0.25 ps. A step that divides the source
* edges reaches each edge a hair short of it, and ngspice then stops on a
* step near 1e-22 s.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.24p 95.5n 0 0.24p
let en_pin = v(en)
let core_en = v(xdut.core_en)
let ready_pin = v(ready)
let tank = v(xdut.tank_p) - v(xdut.tank_n)
let lo = v(lo_p) - v(lo_n)
let supply_w = -v(vdd_s)*i(vdd) - v(vdig_s)*i(vdig)
wrdata system en_pin core_en ready_pin tank lo supply_w
.endc
.end
