# vco24

vco24 is a 24 GHz local-oscillator hard macro for a duty-cycled radar on IHP
SG13G2. A cascode differential Colpitts core on npn13G2 resonates with a
lumped tank inductor of 48 pH a side, which with the drawn core's wiring
makes the 50 pH of the frequency plan. Two bands, selected by a switched pair
of MIM capacitors, and MOS varactors cover 23.8 to 24.5 GHz. A replica bias
cell with power-down, an LO buffer into a 100 ohm differential load, and a
wake-up sequencer on the 40 MHz clock complete the macro. The core is drawn
and signed off from its extracted netlist. The sequencer
brings the blocks up in order after `en` and asserts `ready` once the LO has
settled.

```
 iref ──► vco24_bias ──vb1, vb2, cascode hold──┐
             ▲ bias_en                         │
 clk, en ─► vco24_seq ── core_en, buf_en ──────┼───────────────────┐
 band  ──►   │ band_q                          ▼                   ▼
             └──────────► vco24_tune ◄──► vco24_core ──► vco24_buffer ──► lo_p, lo_n (100 ohm)
 vtune ─────────────────► (varactors,    (Q1 Colpitts,    (followers, AC coupling,
                           band caps)     Q2 cascode,      pair, loads)
                                          drawn)
            tank_p, tank_n ◄── vco24_ind (tank L and emitter LE, lumped, Q = 15)
 ready ◄── vco24_seq
```

## 1 Results

The table gives the worst figure of each row at each corner, from the drawn
core's extracted netlist with its wiring include and the other blocks as
schematics, the tuning network among them; its drawing, extracted, misses
coverage_high at tt and ss_cold (signoff/pending). The figures come from
.ci/run on a clean clone of commit d6b1531 (later commits change documents
and comments only), run with an empty HOME on this project's 8-core machine
on 2026-12-24. A `signoff run` of both configurations on the same files
that day gave the same figures.
Every row runs at every corner that it names, and rows that are missed are
listed in signoff/pending with their reasons.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| coverage_low | at most 23.8 GHz | 22.684 | 21.987 | 23.591 | met |
| coverage_high | at least 24.5 GHz | 25.702 | 24.645 | 26.863 | met |
| band_overlap | at least 100 MHz | 735.2 | 316.8 | 1065.1 | met |
| startup_amplitude | at most 25 ns | 13 | 19 | 11 | met |
| startup_frequency | at most 25 ns | 25 | 27 | 24 | missed at ss_cold |
| ready_time | at most 75 ns | 62.644 | 62.754 | 62.574 | met |
| ready_after_startup | at least 0 ns | 24.845 | 22.773 | 25.867 | met |
| output_power | at least -5 dBm | -0.693 | -1.745 | 0.217 | met |
| power | at most 80 mW | 78.019 | - | - | met |
| hbt_voltage | at most 1.5 V | 1.7194 | no figure | 1.7683 | missed; operating point fails at ss_cold, 2.625 V |
| function_low_typical | at most 23.8 GHz | 22.629 | - | - | met |
| function_high_typical | at least 24.5 GHz | 25.777 | - | - | met |
| function_low | at most 23.8 GHz | 22.629 | 21.983 | 23.495 | met |
| function_high | at least 24.5 GHz | 25.777 | 24.805 | 26.863 | met |
| phase_noise | at most -95 dBc/Hz | -100.76 | -99.50 | -101.73 | met |
| phase_noise_mismatch | at most -95 dBc/Hz | -101.75 | - | - | 8 of 10 samples give a figure, all met |
| phase_noise_stretch | at most -100 dBc/Hz | -100.76 | -99.50 | -101.73 | stretch, missed at ss_cold |
| bias_stability | at least 45 deg | 71.6 | 72.0 | 72.0 | met |
| powerdown_current | at most 2 uA | - | - | 0.990 | stretch, met |
| model_agreement | at most 1 % | - | - | - | not built |
| logic_bench | at most 0 | - | - | - | not built |
| logic_reset | at most 0 | - | - | - | not built |
| flow_setup | at least 0 ns | - | - | - | not built |
| flow_hold | at least 0 ns | - | - | - | not built |
| flow_violations | at most 0 | - | - | - | not built |
| startup_midtune_frequency | at most 25 ns | - | 27 | - | missed |
| startup_midtune_amplitude | at most 25 ns | - | 18 | - | met |
| replica_current_low | at least 198 uA | 199.58 | 198.11 | 200.95 | met |
| replica_current_high | at most 202 uA | 199.58 | 198.11 | 200.95 | met |
| thin_oxide_voltage | at most 1.32 V | 1.357 | no figure | 1.364 | missed; operating point fails at ss_cold, 2.625 V |
| hbt_voltage_cycle | at most 1.5 V | 1.7426 | 1.7206 | 1.8030 | missed |
| thin_oxide_voltage_cycle | at most 1.32 V | 1.5404 | 1.5061 | 1.5232 | missed |
| hbt_voltage_powerdown | at most 1.5 V | 1.3587 | 1.3640 | 1.3581 | met |
| hbt_voltage_powerdown_mismatch | at most 1.5 V | 1.3601 | - | - | met, 10 of 10 samples |
| phase_noise_total | at most -95 dBc/Hz | -95.72 | -96.23 | -92.53 | missed at ff_hot |
| phase_noise_total_mismatch | at most -95 dBc/Hz | -97.01 | - | - | 8 of 10 samples give a figure, all met |
| band_branch_q | at least 30 | 33.29 | 36.00 | 30.65 | met |
| varactor_branch_q | at least 20 | 22.45 | 23.51 | 21.30 | met |

The drawn core's own configuration (signoff/vco24_core.toml) gives zero DRC
errors in the kit's deck (and layout/wide_spacing.py finds none), an LVS match of 23 devices, 292 fF of extracted wiring capacitance
and 10385 um2 of area, and its row phase_noise_core reads -101.50 dBc/Hz at
worst (ss_cold) against -95, with -101.94 at tt and -101.73 at ff_hot. That
run ended SIGNOFF PASS (extracted core, the same .ci/run).

The phase-noise breakdown at the worst point of pn_total_dbc (ff_hot, -40 C)
is -102.8 dBc/Hz for equation (1), -105.1 for the tank-referred estimate,
-102.8 for the varactor gates' FM and -93.2 for the centre tap's FM, whose
16.6 nV/rtHz at 1 MHz meets the largest df/dvb1 of any corner there.

The CPU time of each bench is given below, from .ci/run on a clean clone
of commit d6b1531 with an empty HOME on this project's 8-core machine on
2026-12-24 (one ngspice thread a run, 8 runs at a time): ngspice's total
analysis time for the transient benches, and the span of each run folder's
file times for the phase-noise command, whose ngspice runs are sequential.
The whole CI took 30 minutes and 177 CPU-minutes, which meets the 45
minutes aimed at and the 320 CPU-minutes. The same CI on commit 263e7c1,
whose benches were the same and whose core differed only by 0.05 um in its
base via columns, took 51 minutes and 313 CPU-minutes on 2026-12-22, and on
commit 8c9be17 61 minutes and about 365 CPU-minutes, so the time of a run
varies with the machine by up to a factor of two, and the figures here are
not a margin to rely on.

| bench | runs per CI | CPU time of a run | CPU time in all |
|---|---|---|---|
| system | 17 | 4.5 min (5.9 the longest) | 76 min |
| phase_noise | 16, and 3 in vco24_core.toml | 3.0 min (3.5 the longest) | 48 min, and 10 min |
| cycle | 3 | 9.7 min | 29 min |
| tuning | 6 | 2.0 min | 12 min |
| powerdown | 14 | 0.1 min | 1 min |
| bias | 3 | under 0.1 min | under 1 min |
| branches | 3 | under 0.1 min | under 1 min |
| spec check of vco24.toml | | | 26 min on 8 cores (1557 s) |
| spec check of vco24_core.toml | | | 3.5 min (208 s) |
| whole CI (.ci/run) | | | 30 min on 8 cores (1793 s), 177 min of CPU (174 user, 3 system) |

## 2 Pins

The macro has the pins below. Logic pins are in the vdd_dig domain.

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 2.375 to 2.625 V | core, bias and buffer |
| vdd_dig | supply | 1.08 to 1.32 V | sequencer, band switch drive |
| vss | ground | 0 V | common ground and substrate |
| iref | input | 0.78 to 0.95 V when on | sinks 200 uA from a source at vdd, which needs 1 V of compliance at 2.375 V; blocked while the macro is off |
| clk | input | CMOS | 40 MHz clock |
| rst_n | input | CMOS | asynchronous reset, active low |
| en | input | CMOS | enable, synchronous to clk and changed on its falling edge |
| band | input | CMOS | 0 selects the low band, 1 the high band |
| vtune | input | 0 to 1.2 V | frequency rises with vtune in both bands |
| lo_p, lo_n | output | differential | LO into 100 ohm differential |
| ready | output | CMOS | LO has settled |

`en` must change on the falling clock edge. `ready` assumes that `iref` is
present; a bias-good condition on `ready` is not built yet.

## 3 Operation

The sequencer counts rising clock edges while `en` is high. `rst_n` low or
`en` low clears it at once, which takes the bias, core and buffer down
together. The band bit is taken from the pin while the macro is idle and
held from the first edge on, so a change of `band` during a chirp has no
effect.

The wake-up sequence is given below for the 40 MHz clock, with `en` raised
0.1 ns after a falling edge as in the system bench.

| rising edge after en | time after en | action |
|---|---|---|
| first | 12.5 ns | band held, bias_en, core_en high: bias, core and buffer followers on |
| second | 37.5 ns | buf_en high: LO pair on |
| third | 62.5 ns | ready high |

At bias_en the bias cell's foot switch closes, iref sinks into its nMOS
diode, and the copy drives the replica loop, which sets the centre tap vb1
through the beta-helper. vb2 follows vb1 by one Vsg of a pMOS follower.
The tuning network takes the bias of its varactor gates and switch
terminals from vdd_dig through a pMOS switch that vb1 opens, and drives the
band switch's gate from vb1, so every thin-oxide device rests at 0 V in
power-down and none follows vdd_dig. Until buf_en the LO pair's current is
drawn by a dump path, so the supply current steps by under 1 mA when the
pair turns on. In power-down a compensated divider holds vb2 and the
cascode nodes near vdd / 2, and the sequencer's outputs are all low.

## 4 Files

The project's files are grouped by folder as below.

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the top level vco24.sp, and the drawn core's wiring include (generated by layout/wiring.py) |
| layout/ | Magic scripts of the drawn core and of the tuning network (the second not yet part of the build), the KLayout scripts for the npn cell, EXTBlock, pictures and the space beside wide metal lines, and the wiring estimate |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice benches, their measurement scripts, the generated device probes and start-up noise, and extra.toml for the design runs |
| vco24meas/ | measurement package (numpy, scipy) used by the benches |
| char/ | npn13G2 noise characterisation that set Q1's current density |
| tests/ | unit tests of the measurements; tests/cases holds the project's own test inputs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, and the layout picture |

## 5 Use

`make` builds the sequencer for Icarus, draws the core from its Magic script
(checking that the committed wiring include matches the drawing, and the
space beside its wide metal lines), and runs the system bench at tt.
`make test` runs the measurement tests and `signoff run` on every
configuration in signoff/, then prints signoff/pending. `.ci/run` installs
what the checks use and calls `make test`.

The design runs below are kept out of CI, because of their CPU time. Each
runs through `signoff sim`.

| target | what it runs |
|---|---|
| `make halfstep` | the tuning bench and the tt system run at high band and vtune 1.2 V, at the pinned step and at half of it |
| `make sweep` | seven tuning points of each band at every corner and both temperature ends |
| `make cmstart` | the oscillator driven by common-mode noise only, tt |
| `make crossings` | each block's shortest bench at slow and cold with 2.625 V, fast and hot with 2.375 V, and passives against transistors |
| `make design-bias`, `design-buffer`, `design-tune` | the block design decks behind the design notes, at the corners each names |
| `make pictures` | the layout picture in doc/ |

The sign-off tool `signoff` is needed and is not part of this project. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means every failing item is listed in signoff/pending with its reason.

Known issues, that is, breaks of the kit's rules or of the project's limits
that the sign-off does not show, are listed below by name. One gap of the
sign-off is known: its drc check runs the kit's KLayout deck, whose M1.e
and Mn.e rules (the space beside a metal line wider than 0.3 or 0.39 um)
passed two wide lines that were too close, and a narrow finger too close to
a wide line of the same polygon. `make layout` checks those rules on the
drawn core with layout/wide_spacing.py, and fails on any find
(signoff/pending, drc_wide_lines).

| name | figure | state |
|---|---|---|
| vco24_tune:drc:vco24_tune/M1.e | 2 places 0.200 um apart against 0.22 um, at (-17.010, -8.301) and (17.010, -8.301), a drawn 0.5 um Metal1 line beside the 0.16 um Metal1 of a generated sg13_lv_nmos, over 1.01 um | open; found by layout/wide_spacing.py on the tuning network's drawing, which is not part of the build (signoff/pending, layout_tune), drawn from layout/vco24_tune.tcl of commit 36acaf2 |

Tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (through
ngspice's d_cosim), Magic 8.3 and KLayout 0.30 with the kit's technology
files, Python 3 with numpy and scipy, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`.
