* ----------------------------------------------------------------------------
* vco24_core.sp   cascode differential Colpitts core
* ----------------------------------------------------------------------------
* Sized by the large-signal procedure of "SiGe BiCMOS 65-GHz BPSK Transmitter
* and 30 to 122 GHz LC-Varactor VCOs", section "Low-Noise Design Methodology":
*   1. tank swing as large as Q1's 1.5 V allows: about 0.4 V a side, because
*      the 2 f0 common mode at the emitters adds to the differential swing
*   2. smallest tank inductance, 50 pH per side (vco24_ind)
*   3. Q1 at the optimum noise current density of npn13G2 at 24 GHz,
*      4.2 mA/um^2 (char/npn13g2_fit.py, tt, 27 C), i.e. 0.26 mA per emitter
*   4. Q1 size, C1 and C2 scaled for the lowest phase noise
* Q1 is drawn as separate instances, so mismatch draws each one.

.subckt vco24_core vdd vss tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n

* ---------------------------------------------------------------- Colpitts pair
* 24 emitters a side: 5.5 mA averaged while oscillating is 0.23 mA per emitter
xq1a_p casc_p tank_p emit_p vss npn13G2 Nx=8
xq1b_p casc_p tank_p emit_p vss npn13G2 Nx=8
xq1c_p casc_p tank_p emit_p vss npn13G2 Nx=8
xq1a_n casc_n tank_n emit_n vss npn13G2 Nx=8
xq1b_n casc_n tank_n emit_n vss npn13G2 Nx=8
xq1c_n casc_n tank_n emit_n vss npn13G2 Nx=8

* ---------------------------------------------------------------- cascode
* 16 emitters: near peak fT at 5.5 mA, and less Ccs on the output
xq2a_p out_p vb2 casc_p vss npn13G2 Nx=8
xq2b_p out_p vb2 casc_p vss npn13G2 Nx=8
xq2a_n out_n vb2 casc_n vss npn13G2 Nx=8
xq2b_n out_n vb2 casc_n vss npn13G2 Nx=8

* ---------------------------------------------------------------- feedback capacitors
* C1 1.6 pF base to emitter; with Cbe it makes C1/C2 near 2.6
* Four 16.27 um units a side in a square block, because cap_cmim stops at 30 um
* and a square plate keeps the tank line short
xc1a_p tank_p emit_p cap_cmim w=16.27u l=16.27u
xc1b_p tank_p emit_p cap_cmim w=16.27u l=16.27u
xc1c_p tank_p emit_p cap_cmim w=16.27u l=16.27u
xc1d_p tank_p emit_p cap_cmim w=16.27u l=16.27u
xc1a_n tank_n emit_n cap_cmim w=16.27u l=16.27u
xc1b_n tank_n emit_n cap_cmim w=16.27u l=16.27u
xc1c_n tank_n emit_n cap_cmim w=16.27u l=16.27u
xc1d_n tank_n emit_n cap_cmim w=16.27u l=16.27u
* C2 between the emitters: 0.68 pF a side to the virtual ground, none to the common mode
xc2   emit_p emit_n cap_cmim w=15u l=15u

* ---------------------------------------------------------------- tail and loads
* RE 64 ohm: 0.3 V at 4.5 mA DC, 5.5 mA once oscillating
xre_p tail_p vss vss rppd w=10u l=2.2u
xre_n tail_n vss vss rppd w=10u l=2.2u
* RC 24 ohm: keeps Q2's collector 0.15 V under vdd
xrc_p vdd out_p vss rppd w=20u l=1.6u
xrc_n vdd out_n vss rppd w=20u l=1.6u
.ends vco24_core
