* ----------------------------------------------------------------------------
* vco24_ind.sp   lumped tank and emitter inductors, Q of 15
* ----------------------------------------------------------------------------
* The kit has no inductor model, so each inductor is an ideal L with the series
* R that gives Q = 15 at 24 GHz (R = 2 pi 24 GHz L / 15). The two tank halves
* are uncoupled, so the differential inductance is exactly twice ltank.

.subckt vco24_ind tank_p tank_n ct emit_p emit_n tail_p tail_n
* 50 pH a side less 2 pH, the drawn core's wiring and extracted capacitance
* as the tuning bench sees them (1.8 pH at the band bottom, 2.3 pH at the top)
.param ltank = 48p
.param le    = 500p
.param qind  = 15
.param fq    = 24e9

* ---------------------------------------------------------------- tank, centre tap at ct
ltank_p tank_p  ltank_pr {ltank}
rtank_p ltank_pr ct      {2*3.14159265*fq*ltank/qind}
ltank_n tank_n  ltank_nr {ltank}
rtank_n ltank_nr ct      {2*3.14159265*fq*ltank/qind}

* ---------------------------------------------------------------- emitter degeneration
le_p emit_p le_pr {le}
re_p le_pr  tail_p {2*3.14159265*fq*le/qind}
le_n emit_n le_nr {le}
re_n le_nr  tail_n {2*3.14159265*fq*le/qind}
.ends vco24_ind
