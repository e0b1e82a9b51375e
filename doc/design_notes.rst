.. ----------------------------------------------------------------------------
.. design_notes.rst   design failures met, their causes and fixes
.. ----------------------------------------------------------------------------

===================
vco24 design notes
===================

Each note gives a failure seen in simulation, its cause and the fix. Figures
name the deck or bench that made them.

1 Core
======

1.1 First sizing oscillated at 28.5 GHz with 1.61 V on Q1
----------------------------------------------------------

The first core (C1 1.18 pF, C2 0.55 pF a side, RE 54 ohm, vb2 = vb1 + 1.08 V)
ran at 28.5 GHz in the high band at vtune 1.2 V, with 0.65 V of swing a side
and a Q1 peak Vce of 1.61 V (core test deck with ideal bias, tt). The band
branch with the switch off is 77 fF a side, not the 165 fF of the frequency
plan, because the sg13_lv_nmos off capacitance is about 0.5 fF per um of
width a side, so a Q of 30 gives a Coff/Cb near 0.8 rather than 1.8. The
HBT and wire load is also under the plan's 90 fF. C1 was raised to 1.73 pF,
C2 to 0.72 pF a side, which lowers the phase-noise estimate as well, and RE
to 64 ohm. The tt band edges became 22.70 and 25.66 GHz with 350 MHz of
overlap.

1.2 Second-harmonic common mode limits the swing to 0.38 V a side
------------------------------------------------------------------

With C2 only between the emitters, the common mode has no capacitance to
ground at the emitters, so the class-C emitter current at 2 f0 meets LE and
RE. The emitters and bases carry 0.39 V of 2 f0 common mode, which adds to
Q1's Vce at the emitter trough: Q1 reaches 1.44 to 1.47 V with only 0.38 V
of differential swing a side (core test deck, tt, high band). The swing is
therefore held near 0.38 V a side by the current rather than the plan's
0.5 V. A capacitor from the emitters to ground would give the common mode
Colpitts feedback near f0 again (review finding R10), so none was added.

1.3 Varactor Q with the kit's RF model
--------------------------------------

With rfmode = 1 the sg13_lv_nmos model adds a fixed 40 ohm gate resistance
per device, which gives the varactor a Q of 4 to 6 at 24 GHz whatever its
finger count (char deck, tt). The varactors use the kit's default rfmode = 0,
whose Q is 28 to 40 for the chosen 2 um fingers. A hand estimate of the
silicided gate resistance of 62 fingers of 2 um (under 4 ohm) gives a Q near
50, so the default model is the closer of the two; drawn and extracted, the
gate resistance will come from the layout.

2 Tuning
========

2.1 Band switch Q under 30 at ss_cold
-------------------------------------

A 260 um switch gave an on-state band-branch Q of 29.4 at tt, and 320 um
gave 27.8 at ss_cold with vdd_dig at 1.08 V (branches bench). 380 um gave
32.7 at ss_cold (branches bench, before the switch drive was reworked), and
its larger off capacitance lowers the band step, which the frequency plan
absorbs. The switch is now 400 um, with its drain and source taken to a
fraction of the varactor gate bias. In the CI run of commit a3edf5e its Q
is 38.4 at tt and 42.7 at ff_hot but 29.4 at ss_cold, under the 30 of the
project's row, so the row stays in signoff/pending. The switch's
on-resistance at vdd_dig = 1.08 V and -40 C has not been traded against
its off capacitance again yet.

3 Bias and power-down
=====================

3.1 The reference pin cannot be blocked by an sg13_hv_nmos
-----------------------------------------------------------

Behind the beta-helper the reference node sits near 1.9 V, so an nMOS switch
at the pin needs a gate above 3 V to conduct at ss_cold. The pin is blocked
by an sg13_hv_pmos instead, whose gate is at vdd in power-down.

4 LO buffer
===========

4.1 Pair above 1.5 V while its tail ramps
-----------------------------------------

With the pair emitter near vdd - 1.8 V, the pair passes through a
low-current state while its tail turns on and its Vce reaches about 1.7 V
(buffer turn-on deck). The pair bases are biased at vdd - 0.6 V (pair emitter
near vdd - 1.5 V), the followers turn on first, the bases are restored to
vbp by pMOS switches, and the tail is released about 5 ns later by an RC
delay. The pair then peaks at 1.37 to 1.41 V through turn-on at every corner.

5 Benches
=========

5.1 No operating point with the bias on: the bench reference ran backwards
---------------------------------------------------------------------------

Every deck that started with the bias cell enabled stopped with "Transient
op failed" and the beta-helper or the replica named as the trouble, at all
three temperatures. The bench's reference source was written
``iref_ref 0 ref_d 200u``, which pushes 200 uA into the diode of the pMOS
mirror, so the mirror was off, ref_d sat at 3.4 V and the bias cell got no
reference current at all (settling transient read at 27 C: iref pin 1.18 V,
loop-probe current 1 uA, vb1 0.40 V after 30 ns). Written
``iref_ref ref_d 0 200u`` in every bench, the operating point converges at
-40, 27 and 85 C with vb1 at 1.167, 1.117 and 1.069 V and vbp one Vbe under
vdd (1.91, 1.88, 1.85 V).

5.2 Start-up noise cut the pinned step every 5 ps
--------------------------------------------------

trrandom sets a breakpoint at every sample, and ngspice restarts at a tenth
of the step after each one. With 1 ps samples a 3 ns run of the oscillator
took 21005 points and 45 s; with no noise source it took 12008 points and
26 s (same deck, tt, 0.25 ps pinned step). The start-up noise is now a
seeded piecewise-linear source over an 8 ns window around core enable,
written by benches/startup_noise.py with the same density, so the rest of
the run keeps the pinned step without breakpoints.

3.2 The kicked beta-helper stopped the whole-circuit transient
---------------------------------------------------------------

In the system bench every run stopped about 1 ns after core enable with
"Timestep too small" on the beta-helper (tt, all seven runs, 0.25 ps pinned
step). At that moment ref had been kicked to 0.95 V by en_hv while the
helper's collector supply was still open, so the helper sat in deep
saturation with both junctions near 0.9 V, and its internal collector node
rang by 14 mV a step until the step collapsed. The same deck passed at a
1 ps step, and failed with gear at 0.15 ps, without KLU, with itl4 = 100,
with gmin raised to 1e-12, with abstol 1e-10, with the helper's
self-heating off, and with the collector short held until the supply
closed. A 2 kohm rppd in series with the helper's base let the tt system
runs through, but the cycle bench at 2.625 V still stopped in the same way
2 ns after core enable.

The kick capacitor now hangs on delay, whose rising edge is the one that
closes the helper's collector supply, so the helper is never driven before
it has a collector supply. The cycle bench then runs through core enable
(tt, 2.625 V), the peak Vce of the first 30 ns is 1.43 V (Q2), and the bias
loop keeps 88 to 119 degrees of phase margin at the three corners (bias
bench). The base resistor stays, since it limits the base current if the
helper saturates at turn-off. The centre tap rises as before, 0.32 V 1.7 ns
after core enable in both versions.

5 Benches
=========

5.1 No operating point with the bias on: the bench reference ran backwards
---------------------------------------------------------------------------

Every deck that started with the bias cell enabled stopped with "Transient
op failed" and the beta-helper or the replica named as the trouble, at all
three temperatures. The bench's reference source was written
``iref_ref 0 ref_d 200u``, which pushes 200 uA into the diode of the pMOS
mirror, so the mirror was off, ref_d sat at 3.4 V and the bias cell got no
reference current at all (settling transient read at 27 C: iref pin 1.18 V,
loop-probe current 1 uA, vb1 0.40 V after 30 ns). Written
``iref_ref ref_d 0 200u`` in every bench, the operating point converges at
-40, 27 and 85 C with vb1 at 1.167, 1.117 and 1.069 V and vbp one Vbe under
vdd (1.91, 1.88, 1.85 V).

5.2 Start-up noise cut the pinned step every 5 ps
--------------------------------------------------

trrandom sets a breakpoint at every sample, and ngspice restarts at a tenth
of the step after each one. With 1 ps samples a 3 ns run of the oscillator
took 21005 points and 45 s; with no noise source it took 12008 points and
26 s (same deck, tt, 0.25 ps pinned step). The start-up noise is now a
seeded piecewise-linear source over an 8 ns window around core enable,
written by benches/startup_noise.py with the same density, so the rest of
the run keeps the pinned step without breakpoints.

3.2 The kicked beta-helper stopped the whole-circuit transient
---------------------------------------------------------------

In the system bench every run stopped about 1 ns after core enable with
"Timestep too small" on the beta-helper (tt, all seven runs, 0.25 ps pinned
step). At that moment ref has been kicked to 0.95 V while the helper's
collector supply is still open, so the helper sits in deep saturation with
both junctions near 0.9 V, and its internal collector node rang by 14 mV a
step until the step collapsed. The same deck passed at a 1 ps step, and
failed with gear at 0.15 ps, without KLU, with itl4 = 100, with gmin raised
to 1e-12, with abstol 1e-10, with the helper's self-heating off, and with
the collector short held until the supply closes. A 2 kohm rppd in series
with the helper's base limits its base current in saturation; the run then
passes, vb1 rises as before (0.32 V at 1.7 ns after core enable, the same as
the 1 ps run without it), and the bias loop keeps 85 to 116 degrees of phase
margin (bias bench, three corners). Removing the kick capacitor also passed
and changed the vb1 rise little; the kick stays, as the loop's dominant pole.

5.3 The device-voltage probes measured nothing
-----------------------------------------------

Every system run ended with 36 failed measures ("no such vector as
v(xdut.xbias.replica_c,xdut.xbias.replica_e)"), which voids the run. Two
causes stacked. A save command inside .control replaces the .save lines of
the netlist, so the probed nets were never kept, and ngspice's .meas takes
no v(a,b) form even when both nets are saved. Each probe is now a
behavioural source carrying the difference on a net of its own, saved by a
.save line, and the benches name their own nets in .save lines too.

5.4 Power-down current had the wrong sign and a measure that failed twice
--------------------------------------------------------------------------

The powerdown bench took the negative of each sense source's current,
which for a series source in the supply line is already positive into the
macro, so idd_ua would have read below zero. Its param measures were also
read a second time at the end of the run and printed "failed". The
currents are now averaged by meas in .control and scaled with let. At tt
the macro draws 0.71 uA with en low and the clock running, and the worst
npn13G2 sees 1.42 V at 2.625 V (powerdown bench).

5.5 A pinned step that divides the source edges
------------------------------------------------

With the band pin high, all four high-band system runs stopped at exactly
2.5 ns, the first clock edge, after a last step of 2.5e-24 s, blaming a
different device each time. The clock edge lies on the 0.25 ps grid, and
the run reached it 1.4e-22 s short, which ngspice takes as a step of its
own rather than as the edge. delmin is derived from the maximum step and
could not be set. With the maximum step at 0.24 ps the same deck runs
through the edge. The cycle and powerdown benches were moved off their
round steps for the same reason (1.9 ps and 19 ps).

5.6 Operating points that failed cold
-------------------------------------

In the first whole sign-off run every ss_cold system run failed its
power-down operating point on the replica, and the tuning bench failed its
running operating point at tt and -40 C, with singular-matrix warnings on
the band switch's drain and source and on internal nodes of off pMOS
devices. At -40 C these nodes are tied down by junction leakage alone.
Raising gmin to 1e-12, loosening reltol, more gmin steps, a 1 Mohm keeper on
the switch drive, and behavioural or linear probe sources in place of the
saved nets all failed the same way. rshunt = 1e12 in the sign-off options (1
Tohm from every node to ground) lets both operating points converge, with
and without the bias nodeset, and adds under 2 nA to the power-down
current.

5.7 The cycle bench stops after the first core enable at tt and ss_cold
-----------------------------------------------------------------------

In the CI run of commit a3edf5e the cycle bench (1.9 ps maximum step) ran
through at ff_hot but stopped at tt and ss_cold about 1 ns after the first
core enable, again with a step near 2e-24 s on the beta-helper, on one of
the 5 ps corners of the start-up noise. Run again at tt to 20 ns, it stops
the same way at 1.9 ps and at 1.0 ps (17.6 ns), and runs through at
1.7 ps. The stop therefore depends on where the step falls against the
noise corners while the helper is slewing the centre tap, and a different
step only moves it. The figures at tt and ss_cold stay missing until the
helper's start-up, or the noise source's corners, are changed; the rows
are in signoff/pending.
