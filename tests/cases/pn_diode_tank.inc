* ----------------------------------------------------------------------------
* pn_diode_tank.inc   LC tank tuned by reverse-biased junctions
* ----------------------------------------------------------------------------
* 50 pH a side with 0.6 pF fixed and a junction of cjo = 0.5 pF, vj = 0.8 V,
* m = 0.5 from each tank node to vtune, whose DC level is 2 V above it at
* vtune = 0. The small-signal resonance is 1 / (2 pi sqrt(50p (0.6p + Cj))).

.model tunediode d cjo=0.5p vj=0.8 m=0.5 is=1e-18
ltank_p tank_p vb1 50p
ltank_n tank_n vb1 50p
vb1     vb1    0   2
cfix_p  tank_p 0 0.6p
cfix_n  tank_n 0 0.6p
d_p     vtune  tank_p tunediode
d_n     vtune  tank_n tunediode
vtn     vtune  0 0
