* ----------------------------------------------------------------------------
* vco24_bias.sp   core bias, keepers and power-down
* ----------------------------------------------------------------------------

.subckt vco24_bias vdd vdd_dig vss iref bias_en core_en vb1 vb2 vbp casc_p casc_n

* ---------------------------------------------------------------- level shifter
* The cell runs only while both enables are high. The complements come from
* sg13_hv inverters on vdd_dig, so the cell holds no thin oxide. The set
* stack is driven straight from the pins and turn-on does not wait for them.
xm_bias_inv_n    bias_en_b   bias_en     vss         vss         sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_bias_inv_p    bias_en_b   bias_en     vdd_dig     vdd_dig     sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_core_inv_n    core_en_b   core_en     vss         vss         sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_core_inv_p    core_en_b   core_en     vdd_dig     vdd_dig     sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_set_bias      shift_b     bias_en     shift_mid   vss         sg13_hv_nmos w=24u  l=0.45u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u ; flips the latch from 1.08 V at ss_cold
xm_set_core      shift_mid   core_en     vss         vss         sg13_hv_nmos w=24u  l=0.45u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u
xm_reset_bias    shift       bias_en_b   vss         vss         sg13_hv_nmos w=12u  l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm_reset_core    shift       core_en_b   vss         vss         sg13_hv_nmos w=12u  l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm_hold_b        shift_b     shift       vdd         vdd         sg13_hv_pmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; weak, no static current
xm_hold          shift       shift_b     vdd         vdd         sg13_hv_pmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- enable drivers
* Everything runs from shift_b, which falls fast at turn-on and rises only
* after shift has fallen at turn-off. en_hv rises hard and falls through a
* weak nmos, so at turn-off ref drops only after late_b has opened the
* helper's collector supply.
xm_fast_n        en_fast     shift_b     vss         vss         sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_fast_p        en_fast     shift_b     vdd         vdd         sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_fast_b_n      en_fast_b   en_fast     vss         vss         sg13_hv_nmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_fast_b_p      en_fast_b   en_fast     vdd         vdd         sg13_hv_pmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_kick_n        en_hv       en_fast_b   vss         vss         sg13_hv_nmos w=1u   l=1u    as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; slow fall
xm_kick_p        en_hv       en_fast_b   vdd         vdd         sg13_hv_pmos w=24u  l=0.45u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u ; 0.1 ns rise
xm_en_b_n        en_hv_b     en_hv       vss         vss         sg13_hv_nmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_en_b_p        en_hv_b     en_hv       vdd         vdd         sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---------------------------------------------------------------- late enable
* late_b falls about 0.5 ns after en_hv rises and rises one gate after
* en_fast falls. ref is kicked by delay, on the same edge that closes the
* helper's collector supply, so the helper is neither off with its
* collector at vdd and its emitter low nor driven hard with no collector
* supply. At turn-off the same edge stops the mirror and opens the
* offset resistor, so vb2 keeps its offset on its capacitor. The edge is
* left near 1 ns, because a sharper one couples through the switch overlaps
* and lifts vb2 and the helper's collector.
xm_delay_b_n     delay_b     en_hv       vss         vss         sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_delay_b_p     delay_b     en_hv       vdd         vdd         sg13_hv_pmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_delay_n       delay       delay_b     vss         vss         sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_delay_p       delay       delay_b     vdd         vdd         sg13_hv_pmos w=8u   l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_late_n1       late_b      en_fast     late_mid    vss         sg13_hv_nmos w=16u  l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_late_n2       late_mid    delay       vss         vss         sg13_hv_nmos w=16u  l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_late_p1       late_b      en_fast     vdd         vdd         sg13_hv_pmos w=16u  l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_late_p2       late_b      delay       vdd         vdd         sg13_hv_pmos w=16u  l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u

* ---------------------------------------------------------------- reference input
* The pin is blocked in power-down by an sg13_hv_pmos. An nmos cannot be
* used, because ref sits near 2 V behind the beta-helper and at ss_cold a
* gate at vdd would leave it almost off.
xm_iref_switch   ref         en_hv_b     iref        vdd         sg13_hv_pmos w=40u  l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u ; 50 mV at 200 uA
xm_ref_clear     ref         en_hv_b     vss         vss         sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---------------------------------------------------------------- Q1 replica
* One emitter at 200 uA against 24 a side in the core at 4.8 mA.
xm_replica_casc  ref         vb2         replica_c   vss         sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; holds Vce near Q1's, under 1.5 V
xq_replica       replica_c   vb1         replica_e   vss         npn13G2 Nx=1
xr_replica       replica_e   vss         vss                     rppd w=1u l=6.1u                                                 ; 1.65 kohm, 24 x (RE + LE loss)

* ---------------------------------------------------------------- beta-helper
* The collector resistor keeps Vce under 1.5 V at 2.625 V and 85 C, with the
* 2f0 ripple of the centre tap, and still passes about 4 mA at start-up.
* The collector is shorted to the emitter from the first gate of turn-off
* until late_b has closed the supply again.
xq_helper        helper_c    helper_bi   vb1         vss         npn13G2 Nx=4                                                     ; slews the centre tap at start-up
xr_helper_base   helper_base helper_bi   vss                     rppd w=1u l=7.5u                                                 ; 2 kohm, holds the kicked helper out of deep saturation
xr_helper        helper_c    helper_feed vss                     rppd w=4u l=7.4u                                                 ; 500 ohm
xm_helper_switch helper_feed late_b      vdd         vdd         sg13_hv_pmos w=40u  l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xm_helper_short  helper_c    en_fast_b   vb1         vss         sg13_hv_nmos w=4u   l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc_helper        vdd         helper_c    cap_cmim w=25.8u l=25.8u                                                                 ; 1 pF, holds the collector while the tap rings
xr_pulldown      vb1         vss         vss                     rppd w=2u l=11.3u                                                ; 1.5 kohm, gives the helper 0.6 mA

* Loop probe for the stability testbench, 0 V and 0 A in normal use
vloop_probe      helper_base ref         dc 0
iloop_probe      vss         helper_base dc 0

* ---------------------------------------------------------------- cascode bias
* vb2 - vb1 is 400 uA in an rppd, which has almost no temperature
* coefficient. The mirror output has under 0.2 V across it at ss_cold.
xq_copy          copy_c      vb1         copy_e      vss         npn13G2 Nx=1
xr_copy          copy_e      vss         vss                     rppd w=1u l=6.1u                                                 ; 200 uA, as the replica
xm_copy_casc     mirror_gate ref         copy_c      vss         sg13_hv_nmos w=16u  l=0.45u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xm_mirror_in     mirror_gate mirror_gate vdd         vdd         sg13_hv_pmos w=200u l=0.5u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
xm_mirror_out    vb2         mirror_gate vdd         vdd         sg13_hv_pmos w=400u l=0.5u ng=40 as=71.4p ad=68p ps=434.3u pd=413.6u ; near saturation at 0.15 V
xm_mirror_off    mirror_gate en_hv       vdd         vdd         sg13_hv_pmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_offset_switch offset_mid  late_b      vb2         vdd         sg13_hv_pmos w=20u  l=0.45u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u ; small, little charge at turn-off
xr_offset        offset_mid  vb1         vss                     rppd w=1u l=8.5u                                                 ; 1.0 V with the switch

* vb2 is decoupled to vb1 rather than to ground. The 2f0 current returns
* through the centre tap, and the capacitor keeps the offset while vb1 moves,
* so vb2 rises with vb1 at enable and is pulled down with it at turn-off.
xc_offset        vb2         vb1         cap_cmim w=18.2u l=18.2u                                                                 ; 0.5 pF

* ---------------------------------------------------------------- LO buffer bias
* vbp sits about 0.62 V under vdd, one Vbe above the pair emitter that the
* LO buffer wants, and follows vdd.
xq_bp_copy       bp_copy_c   vb1         bp_copy_e   vss         npn13G2 Nx=2
xr_bp_copy       bp_copy_e   vss         vss                     rppd w=2u l=6.1u                                                 ; 400 uA, for a 1.5 kohm source
xm_bp_casc       vbp         ref         bp_copy_c   vss         sg13_hv_nmos w=32u  l=0.45u ng=4 as=8.16p ad=5.44p ps=50.04u pd=33.36u
xm_bp_switch     bp_feed     late_b      vdd         vdd         sg13_hv_pmos w=40u  l=0.45u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u
xr_bp            bp_feed     vbp         vss                     rppd w=2u l=10.6u
xc_bp            vbp         vss         cap_cmim w=36.5u l=36.5u                                                                 ; 2 pF, holds vbp while the buffer restores its bases

* ---------------------------------------------------------------- fast charge
* ref is kicked to about 0.7 vdd, below its final level at every corner, so
* iref finishes the charge and vb1 does not overshoot. The same capacitor is
* the loop's dominant pole, with delay as its ground while running.
xc_ref_kick      delay       ref         cap_cmim w=10.5u l=10.5u                                                                 ; 0.17 pF
xc_mirror_kick   late_b      mirror_gate cap_cmim w=18.2u l=18.2u                                                                 ; pulls the gate down 0.3 vdd

* ---------------------------------------------------------------- keeper ladder
* Taps at 0.6 vdd for vbp, 0.53 vdd for vb2 and 0.46 vdd for the cascode
* nodes, 0.55 uA at ff_hot. The vb2 tap sits above the 0.4 vdd that the
* offset alone would need, because only part of the rise of vb1 reaches vb2
* through its capacitor at enable.
xr_keep_top      vdd         vbp         vss                     rhigh w=0.5u l=902u
xr_keep_vbp      vbp         keep_vb2    vss                     rhigh w=0.5u l=158u
xr_keep_vb2      keep_vb2    keep_casc   vss                     rhigh w=0.5u l=158u
xr_keep_bottom   keep_casc   vss         vss                     rhigh w=0.5u l=1037u
xr_keep_feed     vb2         keep_vb2    vss                     rhigh w=0.5u l=338u                                              ; 1 Mohm

* The cascode nodes float at start-up and are pushed up through Q1's Cbc
* and Q2's Cbe, so they are held by 2 kohm to a tap made stiff by 2 pF. No
* current flows in either state once the tap has followed the nodes.
xr_casc_p        casc_p      keep_casc   vss                     rppd w=1u l=7.5u
xr_casc_n        casc_n      keep_casc   vss                     rppd w=1u l=7.5u
xc_keep          keep_casc   vss         cap_cmim w=36.5u l=36.5u

* ---------------------------------------------------------------- wire loads
xw_vb1           vb1         vss         cparasitic c=30f
xw_vb2           vb2         vss         cparasitic c=20f
xw_vbp           vbp         vss         cparasitic c=20f
xw_ref           ref         vss         cparasitic c=5f
xw_mirror_gate   mirror_gate vss         cparasitic c=10f
.ends vco24_bias
