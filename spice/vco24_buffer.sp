* ----------------------------------------------------------------------------
* vco24_buffer.sp   LO output buffer into the 100 ohm load
* ----------------------------------------------------------------------------

.subckt vco24_buffer vdd vss in_p in_n core_en buf_en lo_p lo_n

* ---------------------------------------------------------------- followers
* On with core_en. The shared collector resistor drops about 0.2 V, which
* keeps the followers under 1.45 V through the core's start-up overshoot
* at ss_cold and 2.625 V. The signal current cancels in it.
xrcol     vdd          follower_c   vss                       rppd          w=10u    l=1.27u    ; 40 ohm
xqfp      follower_c   in_p         follower_p   vss          npn13G2       Nx=2                ; input load as before
xqfn      follower_c   in_n         follower_n   vss          npn13G2       Nx=2
xrsinkp   follower_p   sink         vss                       rppd          w=5u     l=10.13u   ; 540 ohm, 2.7 mA at tt
xrsinkn   follower_n   sink         vss                       rppd          w=5u     l=10.13u
xmsink    sink         core_en      vss          vss          sg13_hv_nmos  w=800u   l=0.45u  ng=80
+         as=155p    ad=152p    ps=851u    pd=830.4u                                            ; 10 ohm at ss_cold, carries the dump too

* ---------------------------------------------------------------- supply-current dump
* Until buf_en the pair's current is drawn here instead, so the supply
* current steps by under 1 mA at pair turn-on. A 12 mA step through the
* supply impedance pulls the tank by up to 4 MHz through the bias cell.
* dump_gate is buf_en inverted at vdd level, and xmsink blocks the dump
* while core_en is low.
xrnot     vdd          dump_gate    vss                       rhigh         w=0.5u   l=17.7u    ; 58 kohm, 45 uA while running
xminv     dump_gate    buf_en       vss          vss          sg13_hv_nmos  w=40u    l=0.45u  ng=4
+         as=10.6p   ad=7.6p    ps=62.12u  pd=41.52u                                            ; off as fast as the tail turns on
xrdump    vdd          dump         vss                       rppd          w=10u    l=5.89u    ; 160 ohm, matches the pair's current
xmdump    dump         dump_gate    sink         vss          sg13_hv_nmos  w=48u    l=0.45u  ng=4
+         as=12.72p  ad=9.12p   ps=74.12u  pd=49.52u                                            ; small gate, so it turns off fast

* ---------------------------------------------------------------- coupling
xccp      base_p       follower_p                             cap_cmim      w=16u    l=16u      ; 0.4 pF
xccn      base_n       follower_n                             cap_cmim      w=16u    l=16u

* ---------------------------------------------------------------- pair base bias
* The replica diode's emitter hangs on a divider node near 0.51 vdd, so
* the pair emitter sits 0.53 vdd under vdd (1.25 to 1.38 V over the supply
* range) whatever Vbe does. ss_cold and ff_hot differ by under 20 mV. The
* replica runs at a tenth of the pair's current density, and the divider
* ratio takes up the difference. In power-down vbp and the bases go to vdd.
xrfeed    vdd          vbp          vss                       rppd          w=1u     l=15.98u   ; 4.2 kohm, 0.1 mA replica
xqrep     vbp          vbp          fix          vss          npn13G2       Nx=1
xrtop     vdd          fix          vss                       rppd          w=1u     l=10.06u   ; 2.67 kohm
xrbot     fix          fix_switch   vss                       rppd          w=1u     l=8.74u    ; 2.33 kohm
xmfix     fix_switch   core_en      vss          vss          sg13_hv_nmos  w=200u   l=0.45u  ng=20
+         as=41p     ad=38p     ps=228.2u  pd=207.6u                                            ; under 2% of xrbot at ss_cold
xcbp      vbp          vdd                                    cap_cmim      w=18.2u  l=18.2u    ; 0.5 pF, vbp follows vdd
xrbiasp   vbp          base_p       vss                       rppd          w=1u     l=7.47u    ; 2 kohm, 1 ns with the coupling cap
xrbiasn   vbp          base_n       vss                       rppd          w=1u     l=7.47u

* ---------------------------------------------------------------- pair and loads
xqpp      lo_n         base_p       tail         vss          npn13G2       Nx=6                ; 0.9 mA per emitter at tt
xqpn      lo_p         base_n       tail         vss          npn13G2       Nx=6
xrloadp   vdd          lo_p         vss                       rppd          w=8u     l=3.58u    ; 125 ohm
xrloadn   vdd          lo_n         vss                       rppd          w=8u     l=3.58u

* ---------------------------------------------------------------- tail
xrtail    tail         tail_switch  vss                       rppd          w=20u    l=7.73u    ; 104 ohm, 10.6 mA at tt
xmtail    tail_switch  buf_en       vss          vss          sg13_hv_nmos  w=800u   l=0.45u  ng=80
+         as=155p    ad=152p    ps=851u    pd=830.4u                                            ; 10 ohm at ss_cold

* ---------------------------------------------------------------- wire loads
xwinp     in_p         vss                                    cparasitic    c=10f
xwinn     in_n         vss                                    cparasitic    c=10f
xwfolc    follower_c   vss                                    cparasitic    c=5f
xwfolp    follower_p   vss                                    cparasitic    c=15f
xwfoln    follower_n   vss                                    cparasitic    c=15f
xwsink    sink         vss                                    cparasitic    c=10f
xwdump    dump         vss                                    cparasitic    c=3f
xwdumpg   dump_gate    vss                                    cparasitic    c=5f
xwbasep   base_p       vss                                    cparasitic    c=5f
xwbasen   base_n       vss                                    cparasitic    c=5f
xwvbp     vbp          vss                                    cparasitic    c=10f
xwfix     fix          vss                                    cparasitic    c=3f
xwfixsw   fix_switch   vss                                    cparasitic    c=3f
xwtail    tail         vss                                    cparasitic    c=10f
xwtailsw  tail_switch  vss                                    cparasitic    c=10f
xwlop     lo_p         vss                                    cparasitic    c=15f
xwlon     lo_n         vss                                    cparasitic    c=15f

.ends vco24_buffer
