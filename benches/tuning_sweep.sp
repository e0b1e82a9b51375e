vco24 seven-point tuning sweep of each band
* ----------------------------------------------------------------------------
* tuning_sweep.sp   tuning curve of each band, seven points
* ----------------------------------------------------------------------------
* As the tuning bench, at vtune = 0 to 1.2 V in 0.2 V steps. Bias, core,
* tuning, inductors and the buffer into its 100 ohm load, every
* block on from the operating point. Each of the fourteen runs starts from
* seeded noise across the tank and lasts 20 ns. The final frequency is taken
* over the last 5 ns, after the self-heating transient (near 5 ns).

.include ../spice/vco24_core.sp
.include ../spice/vco24_tune.sp
.include ../spice/vco24_ind.sp
.include ../spice/vco24_bias.sp
.include ../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param band=0 vtune=0 iref_set=200u

.include oscillator.inc

* ---------------------------------------------------------------- start-up noise
* Seeded Gaussian current across the tank for the first 8 ns, sized near
* the tank's own white noise from .noise at tt (see startup_noise.py).
.include startup_noise.inc
xnoise tank_p tank_n startup_noise_0n

.option klu
* The pinned step is 0.24 ps, not 0.25 ps. A step that divides the source
* edges reaches each edge a hair short of it, and ngspice then stops on a
* step near 1e-22 s.
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(tank_p) v(tank_n)
foreach b 0 1
  foreach v 0 0.2 0.4 0.6 0.8 1.0 1.2
    alterparam band = $b
    alterparam vtune = $v
    reset
    tran 0.24p 20n 0 0.24p
    wrdata tuning_b{$b}_v{$v} v(tank_p) v(tank_n)
    destroy all
  end
end
.endc
.end
