* ----------------------------------------------------------------------------
* vco24_tune.sp   varactors and switched band capacitors
* ----------------------------------------------------------------------------

.subckt vco24_tune tank_p tank_n vtune vb1 band_q vdd_dig vss

* ---------------------------------------------------------------- varactors
* Inversion-mode nMOS, source and drain at vtune, so the capacitance falls as
* vtune rises. 2 um fingers at L = 0.25 um. The 1.1 pF coupling capacitor
* puts 0.75 to 0.9 of the tank swing on the gate.
xcc_p    tank_p   gate_p   cap_cmim w=27u l=27u
xcc_n    tank_n   gate_n   cap_cmim w=27u l=27u
xmv_p    vtune    gate_p   vtune    vss      sg13_lv_nmos w=118u l=0.25u ng=59  as=22.72p ad=22.72p ps=142.7u pd=142.7u
xmv_n    vtune    gate_n   vtune    vss      sg13_lv_nmos w=118u l=0.25u ng=59  as=22.72p ad=22.72p ps=142.7u pd=142.7u

* ---------------------------------------------------------------- varactor gate bias
* Each gate has a divider of its own from head, so the resistor noise of the
* two gates is uncorrelated. 1.3 kohm seen from a gate keeps the branch Q
* above 20 at ff_hot; less would lower the gate noise, which becomes FM.
xra_p    head     gate_p   vss      rppd w=2u l=15.2u                       ; 2.0 kohm
xrb_p    gate_p   vss      vss      rppd w=2u l=28u                         ; 3.7 kohm
xra_n    head     gate_n   vss      rppd w=2u l=15.2u
xrb_n    gate_n   vss      vss      rppd w=2u l=28u

* ---------------------------------------------------------------- gate bias tilt
* With vtune low the gates sit at 0.6 vdd_dig, which the low band's bottom
* edge needs at ff_hot. At vtune 1.2 V the swing on a gate spans about 1.2 V
* peak to peak, which fits under both the gate-to-bulk and the gate-to-vtune
* limit only with the gate near 0.52 V. xmtilt pulls head down once vtune
* passes its threshold, where the varactor is already near its minimum.
xrhead   vdig_run head     vss      rppd w=6u l=4.4u                        ; 200 ohm
xmtilt   head     vtune    vss      vss      sg13_hv_nmos w=40u   l=0.45u ng=4   as=10.6p  ad=7.6p   ps=62.12u pd=41.52u

* ---------------------------------------------------------------- bias supply
* The dividers draw 0.5 to 2.7 mA, so they run from vdd_dig only while the
* centre tap is up. In power-down vdig_run floats down and every bias node
* of the block sits at 0 V.
xmidle   idle     vb1      vss      vss      sg13_hv_nmos w=40u   l=0.45u ng=4   as=10.6p  ad=7.6p   ps=62.12u pd=41.52u
xridle   vdd_dig  idle     vss      rhigh w=0.5u l=40u                      ; 120 kohm, 10 uA while running
xmrun    vdig_run idle     vdd_dig  vdd_dig  sg13_hv_pmos w=1000u l=0.45u ng=50 as=196p   ad=190p   ps=1060u  pd=1019u  ; 30 ohm at ss_cold

* ---------------------------------------------------------------- band capacitors
* One differential switch between the two band capacitors, so its Ron is
* split across the virtual ground. 380 um gives a branch Q above 30 with
* its gate at vb1, and about 200 fF of off capacitance per side.
xcb_p    tank_p   sw_p     cap_cmim w=11.4u l=11.4u
xcb_n    tank_n   sw_n     cap_cmim w=11.4u l=11.4u
xmsw     sw_p     band_n   sw_n     vss      sg13_lv_nmos w=380u l=0.13u ng=190 as=72.8p ad=72.2p ps=456.8u pd=452.2u
xrs_p    sw_p     dsb      vss      rppd w=1u l=3.6u                        ; 1 kohm
xrs_n    sw_n     dsb      vss      rppd w=1u l=3.6u

* ---------------------------------------------------------------- switch drive
* The switch gate is pulled up to vb1 rather than vdd_dig. vb1 is highest
* slow and cold, where the switch needs the drive, and lowest fast and hot,
* where the oxide needs the margin. band_q high (high band) pulls it down.
* xrup also filters the centre tap's overshoot at core enable. It draws
* vb1 / xrup from the centre tap in the high band, so it is kept at 10 kohm:
* 1.8 kohm lowered the high band's swing at ss_cold, and 4.3 kohm slowed the
* settling of vb1. The switch gate then follows vb1 with about 10 ns, which
* changes the on-resistance only, not the band capacitance.
xrup     vb1      band_n   vss      rppd w=1u l=36u                         ; 10 kohm
xmdrv_n  band_n   band_q   vss      vss      sg13_hv_nmos w=100u  l=0.45u ng=10  as=22p    ad=19p    ps=124.4u pd=103.8u

* ---------------------------------------------------------------- switch terminal bias
* 0.65 vdd_dig with the switch off, which reverse-biases its junctions and
* lowers their capacitance. With the switch on, xmterm pulls the terminals
* to about 15 mV, which keeps the full vb1 across the gate.
xrta     vdig_run dsb      vss      rppd w=1u l=9u                          ; 2.4 kohm
xrtb     dsb      vss      vss      rppd w=1u l=17.1u                       ; 4.5 kohm
xmterm   dsb      band_n   vss      vss      sg13_hv_nmos w=200u  l=0.45u ng=20  as=41p    ad=38p    ps=228.2u pd=207.6u

* ---------------------------------------------------------------- wire loads
xw_gate_p  gate_p   vss cparasitic c=5f
xw_gate_n  gate_n   vss cparasitic c=5f
xw_sw_p    sw_p     vss cparasitic c=5f
xw_sw_n    sw_n     vss cparasitic c=5f
xw_band_n  band_n   vss cparasitic c=10f
xw_dsb     dsb      vss cparasitic c=5f
xw_run     vdig_run vss cparasitic c=10f
xw_head    head     vss cparasitic c=5f
xw_idle    idle     vss cparasitic c=5f
xw_tank_p  tank_p   vss cparasitic c=10f
xw_tank_n  tank_n   vss cparasitic c=10f
.ends vco24_tune
