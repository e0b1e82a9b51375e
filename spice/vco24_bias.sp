* ----------------------------------------------------------------------------
* vco24_bias.sp   core bias, replica loop and power-down hold
* ----------------------------------------------------------------------------

.subckt vco24_bias vdd vss iref bias_en vb1 vb2 casc_p casc_n

* ---------------------------------------------------------------- reference in
* iref sinks into xm_ref. The only switch is xm_foot, under both mirror
* sources, so bias_en alone closes it. xm_casc holds the copy's drain near
* the pin voltage, so 1 um devices match within 0.8% and the pin stays
* fast. The bypass resistor starts the mirror while base is still low.
xm_foot      foot    bias_en vss     vss  sg13_hv_nmos w=160u l=0.45u ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u
xm_ref       iref    iref    foot    vss  sg13_hv_nmos w=80u  l=1u    ng=8  as=17p   ad=13.6p ps=103.4u pd=82.72u ; 0.78 to 0.95 V at 200 uA
xm_up        mdrain  iref    foot    vss  sg13_hv_nmos w=160u l=1u    ng=16 as=30.6p ad=27.2p ps=186.1u pd=165.4u ; 400 uA, for a fast pgate
xm_casc      pgate   base    mdrain  vss  sg13_hv_nmos w=28u  l=0.5u  ng=4  as=7.14p ad=4.76p ps=44.04u pd=29.36u
xr_start     pgate   mdrain  vss          rppd w=1u l=19u                                                       ; 5 kohm
xm_pdiode    pgate   pgate   vdd     vdd  sg13_hv_pmos w=160u l=1u    ng=8  as=34p   ad=27.2p ps=203.4u pd=162.7u
xm_pout      xnode   pgate   vdd     vdd  sg13_hv_pmos w=80.1u l=1u    ng=4  as=20.43p ad=13.62p ps=122.1u pd=81.46u ; 200 uA into the replica

* In power-down the foot and pgate rest at vdd, which holds the mirrors off
* and gives the reference branch an operating point that converges with
* KLU at every corner. The foot falls by vdd at enable and pulls pgate to
* its running level at once, rather than waiting for 400 uA to discharge it.
xc_kick      foot    pgate   cap_cmim w=26u l=26u                                                               ; 1 pF
xr_foot_off  vdd     foot    vss          rhigh w=0.5u l=368u                                                   ; 1 Mohm
xr_pgate_off vdd     pgate   vss          rhigh w=0.5u l=368u                                                   ; 1 Mohm

* ---------------------------------------------------------------- replica loop
* One emitter at 200 uA against 24 a side in the core. xm_shift moves the
* replica's collector about 0.8 V under the helper's base, so the replica
* keeps near 1 V across it and xm_pout keeps its headroom.
xq_replica   xnode   vb1     replica_e vss npn13G2 Nx=1
xr_replica   replica_e vss   vss          rppd w=1u l=6.2u                                                      ; 1.66 kohm, 24 x (RE + LE loss)
xr_xhold     xnode   vb1     vss          rhigh w=0.5u l=368u                                                   ; 1 Mohm
xc_xnode     xnode   vss     cap_cmim w=22u l=22u                                                               ; 0.75 pF, dominant pole
xm_shift     base    xnode   sink    base sg13_hv_pmos w=80u  l=0.5u  ng=8  as=17p   ad=13.6p ps=103.4u pd=82.72u

* The shift's current is copied onto vb1 as an active pull-down, so an
* overshoot of vb1 is pulled back by the loop and not only by the 4.7 kohm.
xm_sinkd     sink    sink    vss     vss  sg13_hv_nmos w=2u   l=1u          as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xm_sinko     vb1     sink    vss     vss  sg13_hv_nmos w=8u   l=1u          as=2.72p ad=2.72p ps=16.68u pd=16.68u ; x4

* ---------------------------------------------------------------- beta-helper
* The helper's collector and its base feed both come from vb2, so base
* stays under the collector and the helper does not saturate. The feed is
* switched by the foot, so base is held low in power-down while vb2 rests
* at the tap.
xq_helper    vb2     base    vb1     vss  npn13G2 Nx=8
xm_baseswitch bfeed  foot    vb2     vb2  sg13_hv_pmos w=40u  l=0.45u ng=4  as=10.2p ad=6.8p  ps=62.04u pd=41.36u
xr_basefeed  bfeed   base    vss          rppd w=1u l=15u                                                       ; 4 kohm
xr_basehold  base    vb1     vss          rhigh w=0.5u l=736u                                                   ; 2 Mohm
xr_pulldown  vb1     vss     vss          rppd w=1u l=18u                                                       ; 4.7 kohm

* ---------------------------------------------------------------- cascode bias
* vb2 follows gate2 = vb1 + 100 uA x 3.4 kohm by one Vsg of xm_follow,
* 1.06 V above vb1 at tt. The pull-up through 400 ohm feeds the helper and
* the follower sinks the rest. At ss_cold the pull-up runs out of headroom
* and vb2 sits about 0.16 V under vdd. xm_fswitch opens the follower in
* power-down, so vb2 rests at the tap with no current.
xm_gfeed     gate2   pgate   vdd     vdd  sg13_hv_pmos w=40u  l=1u    ng=2  as=10.2p ad=6.8p  ps=61.36u pd=40.68u ; 100 uA
xr_gate2     gate2   vb1     vss          rppd w=1u l=13.2u
xc_gate2     gate2   vb1     cap_cmim w=14u l=14u                                                               ; holds gate2 when fdrain falls
xm_follow    fdrain  gate2   vb2     vb2  sg13_hv_pmos w=200u l=0.5u  ng=10 as=40.8p ad=34p   ps=244.1u pd=203.4u
xm_fswitch   fdrain  bias_en vss     vss  sg13_hv_nmos w=40u  l=0.45u ng=4  as=10.2p ad=6.8p  ps=62.04u pd=41.36u
xm_pullup    upfeed  pgate   vdd     vdd  sg13_hv_pmos w=400u l=0.5u  ng=20 as=74.8p ad=68p   ps=447.5u pd=406.8u
xr_pullup    upfeed  vb2     vss          rppd w=4u l=6u                                                        ; 400 ohm
xc_vb2       vb2     vb1     cap_cmim w=40u l=40u                                                               ; 2.4 pF, vb2 follows vb1 at turn-off
xc_vb2_top   vdd     vb2     cap_cmim w=40u l=40u                                                               ; balances xc_vb2 through a supply ramp

* ---------------------------------------------------------------- power-down hold
* The tap is a compensated divider, so it follows vdd/2 through a supply
* ramp and Q1 and Q2 share the supply. The switch opens while running. The
* cascode nodes are also pulled lightly towards the follower's drain while
* running, so Q2 carries a little current before Q1 has turned on.
xr_keep_top  vdd     tap     vss          rhigh w=0.5u l=900u                                                   ; 2.9 Mohm
xr_keep_bot  tap     vss     vss          rhigh w=0.5u l=900u
xc_keep_top  vdd     tap     cap_cmim w=51.6u l=51.6u                                                           ; 4 pF
xc_keep_bot  tap     vss     cap_cmim w=51.6u l=51.6u
xm_keep      hold    bias_en tap     vdd  sg13_hv_pmos w=2u   l=0.45u       as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xr_hold_p    casc_p  hold    vss          rppd w=1u l=40u                                                       ; 10 kohm
xr_hold_n    casc_n  hold    vss          rppd w=1u l=40u
xr_hold_vb2  vb2     hold    vss          rhigh w=0.5u l=74u                                                    ; 200 kohm
xr_cdown_p   casc_p  fdrain  vss          rhigh w=0.5u l=37u                                                    ; 100 kohm
xr_cdown_n   casc_n  fdrain  vss          rhigh w=0.5u l=37u

* ---------------------------------------------------------------- wire loads
xw_vb1       vb1     vss     cparasitic c=30f
xw_vb2       vb2     vss     cparasitic c=20f
xw_xnode     xnode   vss     cparasitic c=5f
xw_base      base    vss     cparasitic c=5f
xw_gate2     gate2   vss     cparasitic c=5f
xw_pgate     pgate   vss     cparasitic c=10f
xw_foot      foot    vss     cparasitic c=10f
.ends vco24_bias
