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
       source counted at the C1 port.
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
     - CPU time of each bench at tt and of the whole CI run in the README:
       116 minutes on 8 cores and 756 minutes of CPU, 538 of them in the 17
       system runs, so the budget is still missed (open).
   * - R8
     - In power-down the outside source kept pushing 200 uA into iref.
     - major
     - iref blocked by an sg13_hv device while bias_en is low.
     - powerdown bench printing the iref pin's voltage and current.
   * - R9
     - At core enable vb1 kicks the AC-coupled varactor gates; mid-tune has
       the steepest slope and no locked row tests it.
     - minor
     - Varactor gate bias taken from a divider of vb1, so the gates move
       with the tank's DC level.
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
     - project row hbt_voltage_cycle: cycle bench (enable, 300 ns off, enable
       again) at 2.625 V taking vce_peak_v over the whole run. 1.445 V at
       ff_hot; at tt and ss_cold the run stops after the first core enable
       (open, in signoff/pending).
   * - S2
     - No figure checked the thin-oxide voltage; the wake-up step could put
       1.5 V on a varactor gate.
     - major
     - Varactor gates biased at 0.7 vb1 and moving with it.
     - project row thin_oxide_voltage: cycle bench with vdd_dig at 1.32 V,
       peak voltage between any two terminals of every thin-oxide MOS of the
       macro's own blocks. The case holds for the band switch, 1.41 V from
       gate to drain at ff_hot (open, in signoff/pending).
   * - S3
     - Capacitance-only extraction omits the wiring inductance of the drawn
       core, which moves the 50 pH tank out of band.
     - major
     - Wiring inductance and resistance estimated from the drawn lengths and
       placed in series with each branch in every core deck.
     - not built yet: the core is not drawn; listed in signoff/pending.
