* ----------------------------------------------------------------------------
* vco24_tune.sp   varactors and switched band capacitors
* ----------------------------------------------------------------------------

.subckt vco24_tune tank_p tank_n vtune vb1 band_q vdd_dig vss

* ---------------------------------------------------------------- varactor gate bias
* The gates sit at 0.8 vb1, so they move with the tank's DC level at core
* enable, and with 0.33 V of swing on them they stay under 1.32 V at vtune = 0.
xrvg_top vb1 vgb vss rppd w=1u l=3.6u
xrvg_bot vgb vss vss rppd w=1u l=15.1u

* ---------------------------------------------------------------- varactors
* Inversion-mode nMOS, S/D at vtune: capacitance falls as vtune rises.
* L = 0.25 um gives a 3:1 small-signal ratio; 2 um fingers keep the gate
* resistance low. Cc of 0.72 pF halves the swing on the oxide.
xcc_p  tank_p gate_p cap_cmim w=21.8u l=21.8u
xcc_n  tank_n gate_n cap_cmim w=21.8u l=21.8u
xrg_p  gate_p vgb vss rppd w=1u l=5.5u
xrg_n  gate_n vgb vss rppd w=1u l=5.5u
xmv_p  vtune gate_p vtune vss sg13_lv_nmos w=124u l=0.25u ng=62 as=24.16p ad=23.56p ps=152.16u pd=147.56u
xmv_n  vtune gate_n vtune vss sg13_lv_nmos w=124u l=0.25u ng=62 as=24.16p ad=23.56p ps=152.16u pd=147.56u

* ---------------------------------------------------------------- band capacitors
* One differential switch between the two band capacitors, so its Ron is
* split across the virtual ground. 380 um gives 1.3 ohm differential, a
* Q above 30 for 170 fF at 24 GHz even at ss_cold, and about 200 fF of off
* capacitance per side.
xcb_p  tank_p sw_p cap_cmim w=10.6u l=10.6u
xcb_n  tank_n sw_n cap_cmim w=10.6u l=10.6u
xmsw   sw_p band_n sw_n vss sg13_lv_nmos w=380u l=0.13u ng=190 as=72.8p ad=72.2p ps=456.8u pd=452.2u
xrs_p  sw_p dsb vss rppd w=1u l=7.4u
xrs_n  sw_n dsb vss rppd w=1u l=7.4u

* ---------------------------------------------------------------- switch drive
* band_q low (low band) turns the switch on with its drain and source at 0 V.
* band_q high turns it off, and the drain and source rise to the varactor gate
* bias, which reverse-biases the junctions and keeps the gate-drain voltage low.
xmi1n band_n band_q vss     vss     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p band_n band_q vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2n dsb    band_n vss     vss     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2p dsb    band_n vgb     vgb     sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- wire loads
xw_gate_p gate_p vss cparasitic c=5f
xw_gate_n gate_n vss cparasitic c=5f
xw_sw_p   sw_p   vss cparasitic c=5f
xw_sw_n   sw_n   vss cparasitic c=5f
xw_tank_p tank_p vss cparasitic c=10f
xw_tank_n tank_n vss cparasitic c=10f
.ends vco24_tune
