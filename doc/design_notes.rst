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
gave 27.8 at ss_cold with its gate at vdd_dig = 1.08 V (branches bench). A
gate that follows vdd_dig fails the Q at ss_cold and the oxide at ff_hot,
so the second cut drives the gate from the centre tap vb1, which is highest
slow and cold, through a 10 kohm pull-up and a 100 um sg13_hv_nmos
pull-down, and pulls the switch terminals to ground while it is on. The
branches bench then gives 33.3, 36.0 and 30.7 at tt, ss_cold and ff_hot.

2.2 Varactor gate crest over 1.32 V at ff_hot
---------------------------------------------

With a fixed gate bias near 0.65 vdd_dig, the high band at vtune 1.2 V
puts about 1.2 V of swing, peak to peak, on each varactor gate at ff_hot.
vtune spans 1.2 V, so a gate centred near 0.52 V is the only one that keeps
the crest under 1.32 V at both tuning ends, while the low band's bottom
edge at ff_hot needs the gate near 0.79 V at vtune 0. Three attempts were
made: a bias of 0.5 vdd_dig for every vtune, which put the low band's
bottom at ff_hot over the 23.8 GHz limit; a tilt with the off switch's gate
held by a resistor, which let that gate ride up (2.4); and the present
tilt, in which the gates hang from a shared node that an sg13_hv_nmos gated
by vtune pulls down as vtune rises. With the drawn core the gate-to-bulk
peak is still 1.27 to 1.52 V at ff_hot (design deck startup.sp), because
the gates follow the 0.4 V overshoot of vb1 at core enable and the jump of
the tank level at core disable, and mid-tune is over the limit while
running. The oxide rows stay open.

2.3 The switch-gate pull-up loaded the centre tap
--------------------------------------------------

A pull-up from vb1 to the switch gate draws vb1 / R in the high band. At
1.8 kohm it lowered the tank swing and the high band's bottom at ss_cold,
and at 4.3 kohm vb1 settled in 35 ns rather than 27 ns (design deck
startup.sp, ss_cold). The pull-up is now 10 kohm.

2.4 A weakly held off-switch gate rides up
------------------------------------------

With a 7.8 kohm pull-down, the off switch's gate rode up during start-up
and decayed over about 5 ns, as the swing reached it through the switch's
gate-drain capacitance. The off gate is now held by a 100 um sg13_hv_nmos.

2.5 The tilt lowers the top edge at ss_cold
-------------------------------------------

At vtune 1.2 V a gate near 0.45 V brings the varactor near accumulation at
ss_cold, which adds capacitance, and the top edge at 85 C is 24.645 GHz
(tuning bench, drawn core, CI run of commit d6b1531), under the 24.67 GHz
design target, though above the 24.5 GHz limit. A tilt device that starts
later (an sg13_lv_nmos with a source resistor) is the next step; it would
raise the tuning slope by about 20%.

2.6 Varactor Q under 20 with 1.2 kohm gates, and the gate-bias noise
--------------------------------------------------------------------

With 1.2 kohm seen from each gate, the varactor-branch Q at ff_hot and
vtune 1.2 V was 19.8 (branches bench), and 1.3 kohm gives 21.3. The gate
resistors set most of the gate-bias noise: 3.53 nV/rtHz at 1 MHz with the
shared 200 ohm feed and the 1.3 kohm gates (design deck fm.sp, tt), against
2.6 nV/rtHz at the steepest slope of 3.7 GHz/V. Neither a lower resistance (Q) nor a filter (settling
within 20 ns) is open, so pn_fm_dbc stays near -100 dBc/Hz.

3 Bias and power-down
=====================

3.1 The reference pin cannot be blocked by an sg13_hv_nmos (first cut)
-----------------------------------------------------------------------

Behind the beta-helper the reference node sits near 1.9 V, so an nMOS switch
at the pin needs a gate above 3 V to conduct at ss_cold. The pin is blocked
by an sg13_hv_pmos instead, whose gate is at vdd in power-down. The second
cut sinks iref into an nMOS diode near 0.9 V, so an nMOS foot switch blocks
it.

3.2 The kicked beta-helper stopped the whole-circuit transient (first cut)
---------------------------------------------------------------------------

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

The second cut feeds the helper's collector from vb2 in every state and has
no kick capacitor. Later stops of the same kind were traced to the benches'
sources (5.8).


3.3 vb2 collapses after a long run with the core off
----------------------------------------------------

In the design deck turnoff.sp at tt and 2.625 V (the cycle bench's sequence
and a last turn-off followed for 100 ns, with the tuning network of commit
40c2e5d), vb2 fell to 0.08 V within 100 ns of the last turn-off and Q2
reached 2.16 V. The helper's base switch is gated by foot, which rises at
only about 0.3 V/ns as the pin current charges it, so the base is fed for
about 4 ns after turn-off and then rests one threshold above xnode. The
helper keeps carrying the centre tap's load out of vb2, and the tap and the
cascode nodes follow. Coupling vb2 to vb1 at 0.7 of its step kept vb2 up in
a trial netlist, which also stopped one transient at tt, so it was not
taken. The turn-off rows stay open.

3.4 The follower pulls vb2 down at enable
-----------------------------------------

xm_fswitch closes at the enable edge while gate2 still sits at vb1, and
xm_follow then pulls vb2 from the tap (1.31 V) to 1.11 V within 0.5 ns. Q1
turns on with vb2 - vb1 near 0.9 V, and Q2 reaches 1.70 V (turnoff.sp, tt,
2.625 V). Five attempts on the bias cell were made in trial netlists, none
of which met the limit: a 1 pF capacitor from bias_en to gate2, which lifts
gate2 at the edge; keeping the follower on through turn-off, which fails
because gate2 falls to vb1 within 5 ns once pgate rises; kicks from bias_en
onto the helper's base, which its 4 kohm feed undoes within 2 ns; a kick
onto xnode, which overdrives the replica; and a 10.7 kohm base feed, which
slows vb1's rise past 15 ns. Q1 also comes near the limit while simply
running at 2.625 V in the high band, which only a larger vb2 - vb1 in the
core would change.

4 LO buffer
===========

4.1 Pair above 1.5 V while its tail ramps (first cut)
-----------------------------------------------------

With the pair emitter near vdd - 1.8 V, the pair passes through a
low-current state while its tail turns on and its Vce reaches about 1.7 V
(buffer turn-on deck). The pair bases are biased at vdd - 0.6 V (pair emitter
near vdd - 1.5 V), the followers turn on first, the bases are restored to
vbp by pMOS switches, and the tail is released about 5 ns later by an RC
delay. The pair then peaks at 1.37 to 1.41 V through turn-on at every corner.
The second cut holds the pair's bias inside the buffer at a fixed drop below
vdd, and a supply-current dump keeps the pair's collectors away from vdd until
buf_en, with no RC delay.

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

5.8 Source corners that the pinned grid reached a hair short
-------------------------------------------------------------

In the CI run of commit 40c2e5d, 7 of the 12 system runs stopped at 65 or
90 ns, both rising clock edges, with "Timestep too small" and a step of
6e-25 s, each naming a different npn13G2. Run again at tt, band 1, vtune
1.2 V (system bench, 2.5 and 2.625 V), both stopped at 65 ns, with the last
time point 5.3e-21 s short of the edge. With the clock alone as a tanh
source, the same two runs stopped at 2.6 ns, the corner of the en ramp,
5e-23 s short of it. After a breakpoint ngspice restarts at a tenth of the
step and doubles it back to the pinned step, 1.5 steps on, as the raw file
shows. The last breakpoint before 2.6 ns was an event at 1.31192 ns, 2683.5
steps earlier, so the grid met the corner within rounding. The clock, rst_n and en of the system, cycle and
powerdown benches are now behavioural sources with tanh edges (50 ps
10-to-90% on the clock, 40 ps on the controls), which set no breakpoints,
and both runs went through (system bench, tt, band 1, vtune 1.2 V, on the
blocks of commit 40c2e5d). The sequencer's input bridge delay is 13 ps, so
that no sum of bridge and flop delays is a whole number of 0.48 ps steps.

5.9 The power-down bench waited for ever after a reset
-------------------------------------------------------

In the same CI run the powerdown bench at ff_hot and 2.5 V had not finished
after 10 minutes. Its ngspice process was asleep on a futex. The bench ran
three transients with reset between them, and after a reset the
co-simulation prints "This VVP simulation has already run and can not be
reused", comes up with no ports, and the third transient then waited on it.
At 2.625 V the same deck happened to finish. The bench is now one transient:
both supplies ramp from 0 V in 1 us, fall to 0 V, ramp again in 10 us, and
the current is taken over the last 200 ns.

5.10 Sequencer buffer cells cost a fifth of every point
--------------------------------------------------------

The sequencer's view held four sg13g2_buf_1 input cells and an sg13g2_buf_2
on ready, 20 of the 65 MOS that every point of a whole-circuit run
evaluates, at about 10 us an iteration each. The bridges now sense the pins
directly, ready leaves from the output bridge, and only the cells that
drive analog gates (bias_en, core_en, buf_en, band_q) stay.

5.11 KLU failed the oscillator's running operating point
-----------------------------------------------------------

In the sign-off run of commit 079df0e the phase-noise bench gave no figure
in any of its 10 mismatch samples, nor at ss_cold and -40 C, and the drawn
core's own configuration none at tt: the running operating point of the
first kicked transient failed on the bias cell's replica after gmin and
source stepping. The same deck converged without KLU (tt, 27 C). Without
KLU 8 of the 10 samples converged, and a nodeset of the bias cell's running
levels brought in the other two (samples 5 and 9, transient decks of that
run). The phase-noise transients now run without KLU and with that
nodeset, and take no longer. The whole circuit's power-down operating point
at ss_cold and 2.625 V fails in the same way on the replica (system bench),
so hbt_voltage and thin_oxide_voltage have no figure there.

5.12 The crossings were not run
-------------------------------

make crossings runs each block's shortest bench at the four crossing
corners through benches/crossings.toml. It was not run for this landing,
because the sign-off runs took the machine's time, so no crossing result is
recorded yet.

6 Layout
========

6.1 Core wiring against the tank's margin
------------------------------------------

The core was first drawn with C1 as two stacked 23 um units, whose plate fed
from one end came to 2.4 pH a side by hand. As a 2 by 2 block of 16.27 um
units it comes to 1.08 pH. Summed plainly, the drawn tank connections are
5.0 to 5.3 pH a side (tank plate 1.08, link to the tuning network 2.26, C1 to
C2 1.70 to 1.97 pH, spice/vco24_core_wiring.inc). Weighted by the share of
tank capacitance that each carries, a hand estimate gives 1.0 to 1.1 pH. The
tuning bench at tt and both temperature ends, with the extracted core and
the wiring include, moved the band 1.8 to 2.2% down against the schematic
core with its old wire loads (22.660 to 22.259 GHz at the bottom and 25.955
to 25.378 GHz at the top, -40 C), which is 1.8 to 2.3 pH a side with the
extracted capacitance included. ltank was reduced from 50 to 48 pH.

6.2 Drawing traps of the kit
----------------------------

Run under the kit's Python, the SG13_dev library was not registered and the
npn13G2 PCell came back empty, so layout/npn13g2_nx8.py runs in klayout -zz
with KLAYOUT_PATH at the kit's klayout folder. The first DRC gave 45 TV1.d
errors at C2's TopVia1, because Magic paints cuts to the edge of the via
area while the deck wants TopMetal1 0.42 um past them. Every via area is
now painted 0.35 um inside its TopMetal1. LVS failed on the cparasitic wire
loads of the schematic, which are ideal elements, so the drawn core has
none. Magic is run with stdin closed, so that a script error ends it rather
than leaving it at its prompt.

The kit's deck writes M1.e and Mn.e, the space beside a wide metal line, as
a separation from the metal's own wide part, which passed two wide lines
that were too close, and a narrow finger too close to a wide line of the
same polygon. Each device's base column on Metal2 (and Metal3 under
Q1) ran 0.235 um from its emitter strip, both over 0.39 um wide, against
0.24 um. The base's via columns now stop 0.285 um from the emitter, and
layout/wide_spacing.py checks those two rules on the built core. The
extracted emitter-to-tank capacitance fell from 36.5 to 33.0 fF a side and
the wiring from 301 to 292 fF (pex check of signoff/vco24_core.toml on the
drawing of commit 2ed892e and on this one, 2026-12-24).

6.3 First drawing of the tuning network
---------------------------------------

layout/vco24_tune.tcl draws the network below the core's tank edge, mirrored
about the core's axis, with zero errors in the kit's DRC deck (but two M1.e
places that the deck passes, README known issues) and an LVS match against
the network without its estimated wire loads. Four traps were met. With the
lower gate row removed the generator put the ring's pSD within 0.3 um of
the gate ends (pSD.i, pSD.j), so both gate rows are drawn Metal1 only. The
Metal2 on the strips then reached within 0.1 um of the gate pad and merged
vtune with the varactor gate in LVS, so the strips carry Metal2 over 70% of
their length. Magic writes rhigh without nSD, so the script adds it after
gds write, as EXTBlock is added for rppd. With both switch buses under
every row, sw_p and sw_n coupled by 195 fF, which opposite exits and shared
buses brought to 80 fF.

The drawing is not part of the build yet. Its extraction keeps each of the
396 MOS fingers as a device, which made a tuning run about 8 times slower,
and the drawn internal wiring is large (20 pH through each band capacitor
to the switch and 25 pH on vtune, by hand from the drawing), which lowers
both bands: in the macro, the top of the high band falls below 24.5 GHz at
tt and ss_cold, and the low band's frequency settles after 25 ns at tt and
ff_hot. The core's 97 um tank pin pitch sets most of those lengths.
