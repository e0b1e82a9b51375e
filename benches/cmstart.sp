vco24 start-up from common-mode noise only
* ----------------------------------------------------------------------------
* cmstart.sp   the core must not oscillate in its common mode
* ----------------------------------------------------------------------------
* Bias, core, tuning, inductors and the buffer, every block on from the
* operating point, high band at vtune = 1.2 V. The same seeded noise current
* is injected from each tank node to ground for the first 8 ns, so the drive
* is common mode only. With C2 between the emitters the common mode has no
* Colpitts feedback, so whatever oscillation builds up is differential.

.include ../spice/vco24_core.sp
.include ../spice/vco24_core_wiring.inc
.include ../spice/vco24_tune.sp
.include ../spice/vco24_ind.sp
.include ../spice/vco24_bias.sp
.include ../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param band=1 vtune=1.2 iref_set=200u

.include oscillator.inc

* ---------------------------------------------------------------- common-mode noise
.include startup_noise.inc
xnoise_p tank_p 0 startup_noise_0n
xnoise_n tank_n 0 startup_noise_0n

.option klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(tank_p) v(tank_n)
tran 0.49p 20n 0 0.49p
wrdata cmstart v(tank_p) v(tank_n)
.endc
.end
