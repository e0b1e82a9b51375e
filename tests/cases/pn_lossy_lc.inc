* ----------------------------------------------------------------------------
* pn_lossy_lc.inc   lossy LC with one noisy resistor per side
* ----------------------------------------------------------------------------
* Ideal L and C are noiseless, so the Norton noise current at each C1 port
* is exactly that of the 500 ohm resistor across it: 4kT/R = 3.313e-23 A^2/Hz
* at 27 C.

ltank_p tank_p 0 50p
ltank_n tank_n 0 50p
c1_p    tank_p emit_p 1.5p
c1_n    tank_n emit_n 1.5p
c2_p    emit_p 0 0.55p
c2_n    emit_n 0 0.55p
rport_p tank_p emit_p 500
rport_n tank_n emit_n 500
