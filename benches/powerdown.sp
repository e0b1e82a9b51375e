vco24 power-down current and device voltage with en low
* ----------------------------------------------------------------------------
* powerdown.sp   supply and reference-pin current, and supply ramps, with en low
* ----------------------------------------------------------------------------
* en stays low while the 40 MHz clock runs. Both supplies ramp from 0 V in
* 1 us, fall back to 0 V, and ramp again in 10 us. The current is the mean
* of the vdd, vdd_dig and iref pin currents over the last 200 ns, and the
* peak device voltages are taken over the whole run.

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

* ---------------------------------------------------------------- supplies, pins sensed
vdd    vdd_s  0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.6u 0 2u 0 12u {vdd})
rdd    vdd_s  vdd 0.5
vsdd   vdd    vdd_pin 0
vdig   vdig_s 0 pwl(0 0 1u {vdd_dig} 1.5u {vdd_dig} 1.6u 0 2u 0 12u {vdd_dig})
rdig   vdig_s vdd_dig 0.5
vsdig  vdd_dig vdig_pin 0

* ---------------------------------------------------------------- reference current
iref_ref ref_d 0 200u
xmref  ref_d  ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmout  iref_m ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
vsref  iref_m iref 0

* ---------------------------------------------------------------- clock and controls
* The clock has tanh edges, which set no breakpoints, as in the system bench.
bclk   clk_s  0 v = {vdd_dig/2} * (1 - tanh(175 * sin(6.2831853 * 40e6 * (time - 2.5n))))
rclk   clk_s  clk 50
vrst   rst_s  0 pwl(0 0 1n 0 1.05n {vdd_dig})
rrst   rst_s  rst_n 50
ven    en_s   0 0
ren    en_s   en 50
vband  band_s 0 {band*vdd_dig}
rband  band_s band 50
vtn    vtune_s 0 {vtune}
rtn    vtune_s vtune 100

* ---------------------------------------------------------------- macro and LO load
xdut   vdd_pin vdig_pin 0 iref clk rst_n en band vtune lo_p lo_n ready vco24
rload  lo_p lo_n 100
cready ready 0 50f

* ---------------------------------------------------------------- saved nets
* A save command in .control would drop these .save lines.
.include probes.inc
.save i(vsdd) i(vsdig) i(vsref) v(iref)
.option klu

.control
set xtrtol=7
* One run only: after a reset the sequencer's co-simulation cannot start
* again, and ngspice then waits for it for ever.
tran 5n 12.4u 0 4.9n
rusage time tranpoints traniter
* Each sense source carries the pin current into the macro as a positive
* current.
meas tran idd_vdd_a  avg i(vsdd)  from=12.2u to=12.4u
meas tran idd_dig_a  avg i(vsdig) from=12.2u to=12.4u
meas tran iref_pin_a avg i(vsref) from=12.2u to=12.4u
meas tran iref_pin_v avg v(iref)  from=12.2u to=12.4u
let idd_vdd_ua = idd_vdd_a*1e6
let idd_dig_ua = idd_dig_a*1e6
let iref_pin_ua = iref_pin_a*1e6
let idd_ua = idd_vdd_ua + idd_dig_ua + iref_pin_ua
print idd_vdd_ua idd_dig_ua iref_pin_ua idd_ua iref_pin_v
write powerdown.raw
.endc
.end
