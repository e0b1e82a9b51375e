* ----------------------------------------------------------------------------
* pn_tank_rppd.inc   lossy differential LC with an rppd across the tank
* ----------------------------------------------------------------------------
* Ideal L and C are noiseless, so the noise current across the tank is
* 4kT Re(Y) of the kit's rppd, whatever its resistance at this corner.
* C1 (1.5 pF) joins each tank node to its emitter and C2 (0.7 pF) joins the
* emitters, so the admittance between the nodes must give C1 = 1.5 pF and
* C2 = 1.4 pF to the virtual ground.

ltank_p tank_p vb1 50p
ltank_n tank_n vb1 50p
vb1     vb1    0   0.9
c1_p    tank_p emit_p 1.5p
c1_n    tank_n emit_n 1.5p
c2      emit_p emit_n 0.7p
le_p    emit_p 0 500p
le_n    emit_n 0 500p
xr      tank_p tank_n 0 rppd w=2u l=20u
