.. ----------------------------------------------------------------------------
.. design_review.rst   findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

=====================
vco24 design review
=====================

1 Method
========

The plan was reviewed twice before and during the first design work, each
time by reading the specification and the plan only, with hand calculation
from the kit's model cards. Every finding below carries a failing case that
can be shown; the plan was fixed for each, and no limit of the specification
was eased.

2 Findings
==========

The table lists each finding, its severity, the fix and the test or run that
covers it. A run named in the last column prints its figure in every CI run
unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A varactor swing equal to the band step gave 0 MHz of overlap at tt and
       a 90 MHz gap at ss_cold, where the MIM band step grows 10%.
     - blocking
     - Varactor swing larger than the band step at L = 50 pH per side, with
       about 350 MHz of overlap at tt.
     - tuning bench at all three corners and both temperature ends
       (f_low_ghz, f_high_ghz, overlap_mhz); the seven-point sweep of each
       band is ``make sweep`` (not in CI).
   * - R2
     - The phase-noise estimate took the tank swing as V01, 9.5 dB
       optimistic, and left its operating point undefined.
     - blocking
     - V01 from Q1's base-emitter fundamental, the DC core current forced to
       the oscillating average through the bench reference, every noise
       source counted at the C1 port. The reading of V01 is superseded by
       R2 (revised) below.
     - phase_noise bench printing In^2, V01, C1 and C2 at every corner, both
       temperatures and ten mismatch samples; tests/test_phase_noise_bench.py
       checks the noise extraction on a lossy LC with one resistor
       (4kT/R within 1%).
   * - R3
     - HBTs across most of the supply before the first clock edge, in
       power-down and until buf_en.
     - blocking
     - Resistor sinks and tail with sg13_hv_nmos enables, keeper ladder in
       rhigh, followers fed through hv switches.
     - system bench at 2.625 V taking vce_peak_v over every npn13G2 from
       t = 0 with en low; powerdown bench printing vce_peak_v.
   * - R4
     - A 100/20 fF band branch has an on-state Q of 3 to 5.
     - major
     - One differential switch between the band capacitors, Q budget for
       every branch.
     - branches bench: .ac of vco24_tune printing each branch's Q in both
       bands at every corner.
   * - R5
     - The buffer pair sat two Vbe under the core collector, with 0.29 V of
       tail headroom at ss_cold.
     - major
     - Followers AC-coupled into the pair, pair bases biased from vbp.
     - system bench printing lo_dbm at every corner, with the pair's
       emitter headroom over the final 10 ns (buffer_tail_min_v). In the
       CI run of commit a3edf5e the pair emitter stays above 0.85 V at
       ss_cold and 1.16 V at ff_hot, with lo_dbm at -2.4 and +0.4 dBm.
   * - R6
     - The integrator lowers the frequency by (w h)^2/12; a step change at
       buf_en moves the reading by more than 5 MHz.
     - major
     - Every frequency deck pins its maximum step for the whole run, at
       0.24 ps with trapezoidal integration.
     - ``make halfstep`` runs the tuning bench and one tt system run at half
       the pinned step and records the differences (not in CI).
   * - R7
     - The CI budget under-counted the system runs.
     - major
     - KLU for transients, only needed nodes saved, faults aimed at short
       benches.
     - CPU time of each bench and of the whole sign-off run in the README
       (R22, R27).
   * - R8
     - In power-down the outside source kept pushing 200 uA into iref.
     - major
     - iref blocked by an sg13_hv device while bias_en is low.
     - powerdown bench printing the iref pin's voltage and current.
   * - R9
     - At core enable vb1 kicks the AC-coupled varactor gates; mid-tune has
       the steepest slope and no locked row tests it.
     - minor
     - Varactor gate bias taken from a divider of vb1 in the first cut; the
       second cut biases the gates from dividers of vdd_dig switched on with
       vb1 (R28).
     - project rows startup_midtune_frequency and startup_midtune_amplitude:
       system bench at ss_cold, both bands, vtune 0.6 V.
   * - R10
     - With C2 to ground each half is a Colpitts of its own.
     - minor
     - C2 between the emitters.
     - tuning bench prints tank_phase_deg; ``make cmstart`` starts the core
       from common-mode noise only (not in CI). At tt the oscillation that
       builds up has 179.98 degrees between the tank nodes, so it is
       differential.
   * - S1
     - At turn-off vb2 stays high for microseconds while Q1 turns off, so Q2
       charges the cascode node and Q1 sees about 1.6 V after every chirp.
     - blocking
     - vb2 is discharged actively to its keeper level, and the cascode nodes
       have keepers of their own.
     - project row hbt_voltage_cycle: cycle bench at 2.625 V, band 1, vtune
       1.2 V, taking vce_peak_v over the whole run. Open: Q2 exceeds 1.5 V
       after enable and after turn-off (design notes 3.3 and 3.4).
   * - S2
     - No figure checked the thin-oxide voltage; the wake-up step could put
       1.5 V on a varactor gate.
     - major
     - Varactor gates biased from dividers that rest at 0 V in power-down
       and tilt down as vtune rises.
     - project rows thin_oxide_voltage (system bench) and
       thin_oxide_voltage_cycle (cycle bench with vdd_dig at 1.32 V), peak
       voltage between any two terminals of every thin-oxide MOS of the
       macro's own blocks. Open: the varactor gate's crest at ff_hot in the
       high band (design notes 2.2).
   * - S3
     - Capacitance-only extraction omits the wiring inductance of the drawn
       core, which moves the 50 pH tank out of band.
     - major
     - Wiring inductance and resistance estimated from the drawn lengths and
       placed in series with each branch in every core deck.
     - the drawn core's wiring include in every deck that holds the core
       (spice/vco24.sp, benches/oscillator.inc); the tuning network's
       drawing is not in the build (signoff/pending, layout_tune).
   * - R2 (revised)
     - Reading V01 as Q1's base-emitter fundamental made equation (1) about 11
       dB pessimistic, where the paper names V01 the tank swing.
     - blocking
     - V01 is the tank swing of one side against the centre tap. The bench also
       prints the tank-referred estimate and the FM terms, and a project row
       holds their power sum.
     - phase_noise bench printing pn_dbc, pn_tank_dbc, pn_fm_dbc, pn_vb1_dbc
       and pn_total_dbc at every corner and both temperatures, and over ten
       mismatch samples (project rows phase_noise_total and
       phase_noise_total_mismatch); tests/test_phase_noise.py and
       tests/test_phase_noise_bench.py with a lossy LC, an rppd tank
       (tests/cases/pn_tank_rppd.inc) and a diode-loaded tank.
   * - R11
     - iref sat near 2.1 V behind the beta-helper, so the bench's pMOS source
       fell into triode and every ss_cold figure was taken about 20% under
       bias.
     - blocking
     - iref sinks into an nMOS diode near 0.9 V and is mirrored into the
       replica. The bench's pMOS source keeps over 1 V of compliance.
     - system bench printing iref_ua and replica_ua at every corner; project
       rows replica_current_low and replica_current_high.
   * - R12
     - The LO buffer pair exceeded 1.5 V at DC at ss_cold and 2.625 V.
     - blocking
     - The pair bias sits inside the buffer at a fixed drop below vdd, and a
       supply-current dump holds the pair's collectors until buf_en.
     - hbt_voltage at every corner (system bench at 2.625 V, band 1, vtune 1.2
       V, every npn13G2 from t = 0).
   * - R13
     - The band switch's gate followed vdd_dig, so its oxide failed at ff_hot
       while its Q failed at ss_cold.
     - blocking
     - The switch gate is driven from the centre tap vb1, which is highest slow
       and cold, through an sg13_hv inverter, and the switch terminals are
       pulled down when it is on.
     - branches bench at three corners (band_branch_q); project rows
       thin_oxide_voltage (system) and thin_oxide_voltage_cycle (cycle).
   * - R14
     - The beta-helper's turn-on stopped transients depending on the step, and
       most mismatch samples failed their operating point.
     - blocking
     - The helper's collector is fed from vb2 in every state. The remaining
       stops were traced to sources whose corners the pinned time grid reached
       a hair short (design notes 5.8), which tanh-edged sources removed.
     - system runs at tt at 0.48 ps and in make halfstep at 0.24 ps; cycle
       bench at three corners; ten power-down mismatch samples, all with
       figures; ten phase-noise mismatch samples, of which 2 still fail the
       bias sweep's operating point (open, signoff/pending).
   * - R15
     - Start-up missed 25 ns at ss_cold in band 1, from gate and switch-
       terminal bias settling and the buffer turn-on pull.
     - major
     - Tuning-network bias from low-impedance dividers switched with the centre
       tap, followers on with the core, and the frequency error of each window
       printed.
     - startup_frequency at every corner; project rows
       startup_midtune_frequency and startup_midtune_amplitude at ss_cold; the
       window errors in the system bench's output. Open at ss_cold (27 ns),
       where vb1 itself settles late (signoff/pending).
   * - R16
     - The oxide was never checked at band 1, vtune 1.2 V and 2.625 V, and the
       cycle bench missed the buffer's second turn-on.
     - major
     - system.vox_peak_v at 2.625 V, band 1, vtune 1.2 V, and a cycle bench at
       band 1, vtune 1.2 V with a one-period en pulse and a second enable at
       152.6 ns.
     - project rows thin_oxide_voltage, hbt_voltage_cycle and
       thin_oxide_voltage_cycle.
   * - R17
     - Q2's power-down Vce had 82 mV of margin with no ramp or mismatch case.
     - major
     - Supply ramps of 1 us and 10 us with en low, and mismatch samples on the
       power-down voltages.
     - powerdown bench (one run: 1 us ramp, supplies off, 10 us ramp); project
       rows hbt_voltage_powerdown and hbt_voltage_powerdown_mismatch.
   * - R18
     - The tuning range had 12 MHz of margin at ff_hot before any wiring.
     - blocking once drawn
     - A wider tuning range, and the drawn core's wiring in every deck.
     - tuning bench at every corner and both temperature ends with the drawn
       core and its wiring include.
   * - R19
     - A loop-probe source sat inside vco24_bias, and the sequencer's output
       delay was fixed.
     - minor
     - The loop probe is inserted into a copy of the cell by the bias bench,
       and the delay follows the kit's Liberty per corner.
     - bias bench (benches/bias_loop.py, tests/test_bias_loop.py); LVS of the
       drawn core; ready_ns at ss_cold.
   * - R20
     - The phase-noise bench measured while self-heating settled, its known-
       answer test had no rppd, and the start-up noise was too small.
     - major
     - Kick start with a settled window checked by settle_drift, an rppd known-
       answer case, and start-up noise sized from the tank's noise current.
     - tests/test_phase_noise_bench.py; benches/startup_noise.py --check in
       every make test.
   * - R21
     - Design-note figures came from decks no target runs.
     - minor
     - Every design deck sits in benches/design/BLOCK/ and runs by make design-
       BLOCK through signoff sim.
     - make design-bias, make design-buffer, make design-tune (not in CI).
   * - R22
     - CI took 115 minutes on 8 cores.
     - blocking
     - Kicked short transients at 0.24 ps, a 0.48 ps system run with the step
       correction, xtrtol, fewer enable devices, no input buffer cells in the
       sequencer view.
     - CPU time of each bench and of the whole CI in the README.
   * - R23
     - Low-frequency noise on the varactor gates and on vb1 became FM that no
       estimate saw.
     - major
     - pn_fm_dbc from the gate bias and pn_vb1_dbc from the centre tap, each on
       its measured slope, and their sum in pn_total_dbc.
     - phase_noise bench at every corner.
   * - R24
     - A helper collector fed from vdd saw 2.625 V in power-down.
     - blocking
     - The helper's collector is fed from vb2, which falls with vb1.
     - powerdown bench and its mismatch samples (vce_peak_v over every
       npn13G2).
   * - R25
     - A few um of tank wiring spend the edge margin.
     - blocking once drawn
     - The drawn core writes its wiring include (spice/vco24_core_wiring.inc),
       every deck places it, and the lumped inductor is reduced to keep the
       frequency.
     - tuning bench with the wiring at every corner; design notes 6.1 give the
       floorplan estimate against the drawing.
   * - R26
     - Mirroring into the replica near 2.1 V recreated R11 inside the macro.
     - major
     - The row holds the current delivered into the replica.
     - project rows replica_current_low and replica_current_high (system
       bench).
   * - R27
     - The first cut's point cost left no room for the revision's devices.
     - major
     - Points times cost a point per bench, the cycle bench's second enable at
       152.6 ns, simpler enables.
     - CPU time of each bench and of the whole CI in the README.
   * - R28
     - vb1 noise reached both varactor gates in phase at the steepest slope.
     - major
     - The gates are biased from dividers of their own off vdd_dig, and the FM
       is taken at the steepest slope found from a small-signal sweep.
     - phase_noise bench printing slope_b0/b1, gate_vn and pn_fm_dbc at every
       corner.
   * - R29
     - The tuning network's drawing, extracted in the macro, lowers both
       bands, not only the low one.
     - major
     - Its pending row and design notes 6.3 say so; it stays out of the
       build.
     - not run by the project's benches (signoff/pending, layout_tune).
   * - R30
     - Each device's base column ran 0.235 um from its emitter strip on
       Metal2 and Metal3, both lines wide, which the kit's deck passes.
     - blocking
     - The base's via columns stop 0.285 um from the emitter (design notes
       6.2).
     - layout/wide_spacing.py in make layout, and its tests (signoff/pending,
       drc_wide_lines).
