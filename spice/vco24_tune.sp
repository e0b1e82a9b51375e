* ----------------------------------------------------------------------------
* vco24_tune.sp   varactors and switched band capacitors
* ----------------------------------------------------------------------------

.subckt vco24_tune tank_p tank_n vtune vb1 band_q vdd_dig vss

* ---------------------------------------------------------------- varactor gate bias
* The gates sit at 0.7 vb1, so they move with the tank's DC level at core
* enable. The gate-to-substrate voltage is the binding one: 0.86 V at ss_cold
* plus up to 0.4 V of swing stays under 1.32 V.
xrvg_top vb1 vgb vss rppd w=1u l=5.5u
xrvg_bot vgb vss vss rppd w=1u l=13.2u

* ---------------------------------------------------------------- varactors
* Inversion-mode nMOS, S/D at vtune: capacitance falls as vtune rises.
* L = 0.25 um gives a 3:1 small-signal ratio; 2 um fingers keep the gate
* resistance low. Cc of 0.72 pF halves the swing on the oxide.
xcc_p  tank_p gate_p cap_cmim w=21.8u l=21.8u
xcc_n  tank_n gate_n cap_cmim w=21.8u l=21.8u
xrg_p  gate_p vgb vss rppd w=1u l=5.5u
xrg_n  gate_n vgb vss rppd w=1u l=5.5u
xmv_p  vtune gate_p vtune vss sg13_lv_nmos w=140u l=0.25u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u
xmv_n  vtune gate_n vtune vss sg13_lv_nmos w=140u l=0.25u ng=70 as=27.2p ad=26.6p ps=171.2u pd=166.6u

* ---------------------------------------------------------------- band capacitors
* One differential switch between the two band capacitors, so its Ron is
* split across the virtual ground. 400 um gives 1.25 ohm differential, a
* Q above 30 for 188 fF at 24 GHz even at ss_cold, and about 210 fF of off
* capacitance per side.
xcb_p  tank_p sw_p cap_cmim w=11.14u l=11.14u
xcb_n  tank_n sw_n cap_cmim w=11.14u l=11.14u
xmsw   sw_p band_n sw_n vss sg13_lv_nmos w=400u l=0.13u ng=200 as=76.6p ad=76.0p ps=480.6u pd=476u
xrs_p  sw_p dsb vss rppd w=1u l=7.4u
xrs_n  sw_n dsb vss rppd w=1u l=7.4u

* ---------------------------------------------------------------- switch drive
* band_q low (low band) turns the switch on with its drain and source near
* 40 mV rather than 0 V, so the gate-drain voltage stays under 1.32 V with
* the 7 mV of ripple on them at vdd_dig = 1.32 V. band_q high turns it off,
* and the drain and source rise to the varactor gate bias, which
* reverse-biases the junctions and keeps the gate-drain voltage low.
xmi1n band_n band_q vss     vss     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p band_n band_q vdd_dig vdd_dig sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2n dsb    band_n dlow    vss     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2p dsb    band_n vgb     vgb     sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dlow: 1/20 of vgb, 8 uA while running
xrdl_top vgb  dlow vss rhigh w=0.5u l=36.6u
xrdl_bot dlow vss  vss rppd w=1u l=18.9u

* ---------------------------------------------------------------- wire loads
xw_gate_p gate_p vss cparasitic c=5f
xw_gate_n gate_n vss cparasitic c=5f
xw_sw_p   sw_p   vss cparasitic c=5f
xw_sw_n   sw_n   vss cparasitic c=5f
xw_tank_p tank_p vss cparasitic c=10f
xw_tank_n tank_n vss cparasitic c=10f
.ends vco24_tune
