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

The table gives the worst figure of each row at each corner, from the
schematic netlists with estimated wire loads, as printed by the sign-off
run of commit a3edf5e by .ci/run on a clean clone on 2026-12-21. Every row
runs at every corner that it names, and the state is signoff's. That run
ended SIGNOFF FAIL, because the pending list did not yet name every row
missed. signoff/pending now lists each of them with its figure and reason;
the run has not been repeated since.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| coverage_low | at most 23.8 GHz | 22.7285 | 21.7873 | 23.7884 | met |
| coverage_high | at least 24.5 GHz | 25.7387 | 24.6472 | 26.9532 | met |
| band_overlap | at least 100 MHz | 748.1 | 546.3 | 978.5 | met |
| startup_amplitude | at most 25 ns | 5 | 8 | 4 | met |
| startup_frequency | at most 25 ns | 23 | 26 | 19 | missed |
| ready_time | at most 75 ns | 62.808 | 62.893 | 62.764 | met |
| ready_after_startup | at least 0 ns | 27.029 | 24.046 | 31.017 | met |
| output_power | at least -5 dBm | -1.124 | -2.396 | 0.355 | met |
| power | at most 80 mW | 69.025 | - | - | met |
| hbt_voltage | at most 1.5 V | 1.5692 | 1.6596 | 1.4399 | missed |
| function_low_typical | at most 23.8 GHz | 22.6998 | - | - | met |
| function_high_typical | at least 24.5 GHz | 25.799 | - | - | met |
| function_low | at most 23.8 GHz | 22.6998 | 21.7873 | 23.7326 | met |
| function_high | at least 24.5 GHz | 25.799 | 24.773 | 26.9533 | met |
| phase_noise | at most -95 dBc/Hz | -87.57 | -87.34 | -88.69 | missed; no figure at ss_cold 85 C |
| phase_noise_mismatch | at most -95 dBc/Hz | -88.57 | - | - | missed; 8 of 10 samples give no figure |
| phase_noise_stretch | at most -100 dBc/Hz | -87.57 | -87.34 | -88.69 | stretch, missed |
| bias_stability | at least 45 deg | 94.4921 | 118.668 | 87.6683 | met |
| powerdown_current | at most 2 uA | - | - | 1.20897 | stretch, met |
| model_agreement | at most 1 % | - | - | - | not built |
| logic_bench | at most 0 | - | - | - | not built |
| logic_reset | at most 0 | - | - | - | not built |
| flow_setup | at least 0 ns | - | - | - | not built |
| flow_hold | at least 0 ns | - | - | - | not built |
| flow_violations | at most 0 | - | - | - | not built |
| startup_midtune_frequency | at most 25 ns | - | 22 | - | met |
| startup_midtune_amplitude | at most 25 ns | - | 8 | - | met |
| hbt_voltage_cycle | at most 1.5 V | - | - | 1.4452 | no figure at tt and ss_cold |
| thin_oxide_voltage | at most 1.32 V | - | - | 1.4103 | missed; no figure at tt and ss_cold |
| hbt_voltage_powerdown | at most 1.5 V | 1.418 | 1.4181 | 1.4155 | met |
| band_branch_q | at least 30 | 38.41 | 29.37 | 42.66 | missed |
| varactor_branch_q | at least 20 | 30.15 | 31.34 | 28.9 | met |

The CPU time of each bench is given below, from the same run (one ngspice
thread a run, 8 runs at a time on 8 cores). The system bench dominates, and
the whole run does not fit the 30 minutes aimed at on 8 cores. At 756
minutes of CPU it would take over 6 hours on 2 cores, against the 120
minutes allowed.

| bench | runs per CI | CPU time of one run at tt | CPU time in all |
|---|---|---|---|
| system | 17 | 31.9 min | 538 min |
| tuning | 6 | 21.8 min | 130 min |
| phase_noise | 16 | 3.5 min (9.1 min the longest) | 74 min |
| cycle | 3 | stopped after 0.8 min (22 min at ff_hot) | 23 min |
| powerdown | 4 | 0.7 min | 3 min |
| bias | 3 | 1 s | 6 s |
| branches | 3 | 1 s | 2 s |
| whole CI (.ci/run) | | | 116 min on 8 cores, 756 min of CPU |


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
| first | 12.5 ns | band held, bias_en and core_en high, fast charge of the centre tap |
| second | 37.5 ns | buf_en high, LO buffer on |
| third | 62.5 ns | ready high |

The bias cell kicks the reference node and closes the beta-helper's
collector supply on the same edge, and the helper then charges the centre
tap. The varactor gates are biased at 0.7 vb1 through rppd and move with
the tank's DC level, and the band switch's drain and source are taken to a
fraction of the same bias, so the thin-oxide devices follow vb1 at wake-up
and never see vdd_dig directly. In power-down the keeper ladder in rhigh
holds vbp, vb2 and the cascode nodes to keep every npn13G2 under 1.5 V. The
cycle and powerdown benches measure both voltages (section 1).

## 4 Files

The project's files are grouped by folder as below.

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block, the top level vco24.sp, and the drawn core's wiring include (generated by layout/wiring.py) |
| layout/ | Magic script of the drawn core, the KLayout scripts for its npn cell, EXTBlock and picture, and the wiring estimate |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice benches, their measurement scripts, the generated device probes and start-up noise, and extra.toml for the design runs |
| vco24meas/ | measurement package (numpy, scipy) used by the benches |
| char/ | npn13G2 noise characterisation that set Q1's current density |
| tests/ | unit tests of the measurements; tests/cases holds the project's own test inputs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design notes, and the layout picture |

## 5 Use

`make` builds the sequencer for Icarus, draws the core from its Magic script
(checking that the committed wiring include matches the drawing), and runs
the system bench at tt. `make test` runs the measurement tests and
`signoff run` on every configuration in signoff/, then prints
signoff/pending. `.ci/run` installs what the checks use and calls
`make test`.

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

Tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (through
ngspice's d_cosim), Magic 8.3 and KLayout 0.30 with the kit's technology
files, Python 3 with numpy and scipy, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`.
