npn13G2 noise and fT against collector current density
* ----------------------------------------------------------------------------
* npn13g2_noise.sp   npn13G2 fT and noise parameters at 24 GHz
* ----------------------------------------------------------------------------
* Common emitter at Vce = 1 V. fT comes from h21 at 10 GHz. Noise factor is
* read at 24 GHz for twelve source impedances R + jwL and fitted to the four
* noise parameters by char/npn13g2_fit.py.

.param nx=10
.lib cornerHBT.lib hbt_typ

* ---------------------------------------------------------------- h21 fixture
vcc1 c1 0 1.0
vb1  b1x 0 dc 0.85
lb1  b1x b1 1u
ib1  0 b1 dc 0 ac 1
xq1  c1 b1 0 0 npn13G2 Nx={nx}

* ---------------------------------------------------------------- noise fixture
* The source resistor is the only noisy part outside the transistor. The
* collector current is sensed by a noiseless transresistance.
vsrc s   0 dc 0.85 ac 1
rs   s   s2 50
ls   s2  b2 1f
xq2  c2  b2 0 0 npn13G2 Nx={nx}
vsen c2x c2 0
vcc2 c2x 0 1.0
hout out 0 vsen 1000
rout out 0 1e12 noisy=0

.control
  * the loop body is written out by char/npn13g2_fit.py
.endc
.end
