vco24 tuning range at both bands and both tuning ends
* ----------------------------------------------------------------------------
* tuning.sp   band edges, overlap and tank phase
* ----------------------------------------------------------------------------
* Bias, core, tuning, inductors and the buffer into its 100 ohm load, every
* block on from the operating point. Each of the four runs starts from a
* 30 mA, 8 ps differential kick across the tank and lasts 6 ns; the final
* frequency is taken over the last 2 ns.

.include ../spice/vco24_core.sp
.include ../spice/vco24_core_wiring.inc
.include ../spice/vco24_tune.sp
.include ../spice/vco24_ind.sp
.include ../spice/vco24_bias.sp
.include ../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param band=0 vtune=0 iref_set=200u

.include oscillator.inc

ikick tank_n tank_p pulse(0 30m 50p 2p 2p 8p 1)

.option klu
* The pinned step is 0.24 ps, not 0.25 ps. A step that divides the source
* edges reaches each edge a hair short of it, and ngspice then stops on a
* step near 1e-22 s.
.control
set num_threads=1
save v(tank_p) v(tank_n)
foreach b 0 1
  foreach v 0 1.2
    alterparam band = $b
    alterparam vtune = $v
    reset
    tran 0.24p 6n 0 0.24p
    rusage time tranpoints traniter
    write tuning_b{$b}_v{$v}.raw v(tank_p) v(tank_n)
    destroy all
  end
end
.endc
.end
