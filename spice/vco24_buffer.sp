* ----------------------------------------------------------------------------
* vco24_buffer.sp   LO output buffer into the 100 ohm load
* ----------------------------------------------------------------------------

.subckt vco24_buffer vdd vss in_p in_n vbp buf_en lo_p lo_n

* ---------------------------------------------------------------- enable level shift
* buf_en gives only 1.08 V of gate drive at ss_cold, so every switch below is
* driven from vdd through this resistor-loaded shifter. It draws current only
* while buf_en is high.
xmshift   enable_b     buf_en       vss          vss          sg13_hv_nmos  w=20u    l=0.45u  ng=2
+         as=6.8p    ad=3.8p    ps=41.4u   pd=20.8u                                             ; 60 mV on enable_b at ss_cold
xrshift   vdd          enable_b     vss                       rhigh         w=0.5u   l=3u       ; 10 kohm, 0.25 mA while on

xmenp     enable       enable_b     vdd          vdd          sg13_hv_pmos  w=2u     l=0.4u   ng=1
+         as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xmenn     enable       enable_b     vss          vss          sg13_hv_nmos  w=4u     l=0.45u  ng=1
+         as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u

xmfop     follow_on    enable_b     vdd          vdd          sg13_hv_pmos  w=1u     l=0.4u   ng=1
+         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmfon     follow_on    enable_b     vss          vss          sg13_hv_nmos  w=1u     l=0.45u  ng=1
+         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* ---------------------------------------------------------------- tail delay
* The followers switch on first. Their emitters drop about 0.9 V and kick the
* pair bases down through the coupling caps, and a tail that conducted before
* the bases recovered would put more than 1.5 V across the pair. The tail
* therefore waits about 5 ns for the ramp, and is released at once when
* enable falls.
xmrampp   ramp         enable       vdd          vdd          sg13_hv_pmos  w=4u     l=0.4u   ng=1
+         as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u                                             ; fast reset
xmrampn   ramp_sink    enable       vss          vss          sg13_hv_nmos  w=1u     l=0.45u  ng=1
+         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xrramp    ramp         ramp_sink    vss                       rppd          w=0.5u   l=48u      ; 25 kohm
xcramp    ramp         vss                                    cap_cmim      w=10u    l=10u      ; 150 fF

xmdelp    delayed      ramp         vdd          vdd          sg13_hv_pmos  w=1u     l=0.4u   ng=1
+         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmdeln    delayed      ramp         vss          vss          sg13_hv_nmos  w=1u     l=0.45u  ng=1
+         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u

* tail_on_b = not (enable and delayed)
xmtbpa    tail_on_b    delayed      vdd          vdd          sg13_hv_pmos  w=2u     l=0.4u   ng=1
+         as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xmtbpb    tail_on_b    enable       vdd          vdd          sg13_hv_pmos  w=6u     l=0.4u   ng=1
+         as=2.04p   ad=2.04p   ps=12.7u   pd=12.7u                                             ; turn-off path
xmtbna    tail_on_b    delayed      tail_stack   vss          sg13_hv_nmos  w=4u     l=0.45u  ng=1
+         as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
xmtbnb    tail_stack   enable       vss          vss          sg13_hv_nmos  w=4u     l=0.45u  ng=1
+         as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u

xmtonp    tail_on      tail_on_b    vdd          vdd          sg13_hv_pmos  w=6u     l=0.4u   ng=1
+         as=2.04p   ad=2.04p   ps=12.7u   pd=12.7u
xmtonn    tail_on      tail_on_b    vss          vss          sg13_hv_nmos  w=16u    l=0.45u  ng=2
+         as=5.44p   ad=3.04p   ps=33.4u   pd=16.8u                                             ; tail gate off in under 0.2 ns

* precharge_b = not (enable and tail_on_b): low only between follower and tail turn-on
xmprpa    precharge_b  enable       vdd          vdd          sg13_hv_pmos  w=1u     l=0.4u   ng=1
+         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmprpb    precharge_b  tail_on_b    vdd          vdd          sg13_hv_pmos  w=1u     l=0.4u   ng=1
+         as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xmprna    precharge_b  enable       charge_stack vss          sg13_hv_nmos  w=2u     l=0.45u  ng=1
+         as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
xmprnb    charge_stack tail_on_b    vss          vss          sg13_hv_nmos  w=2u     l=0.45u  ng=1
+         as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u

* ---------------------------------------------------------------- followers
xqfp      vdd          in_p         follower_p   vss          npn13G2       Nx=2                ; 1.25 mA per emitter, fT over 300 GHz
xqfn      vdd          in_n         follower_n   vss          npn13G2       Nx=2
xrsinkp   follower_p   sink_p       vss                       rppd          w=5u     l=8.6u     ; 460 ohm plus 130 ohm switch, 2.5 mA at tt
xrsinkn   follower_n   sink_n       vss                       rppd          w=5u     l=8.6u
xmsinkp   sink_p       follow_on    vss          vss          sg13_hv_nmos  w=15u    l=0.45u  ng=2
+         as=5.1p    ad=2.85p   ps=31.4u   pd=15.8u
xmsinkn   sink_n       follow_on    vss          vss          sg13_hv_nmos  w=15u    l=0.45u  ng=2
+         as=5.1p    ad=2.85p   ps=31.4u   pd=15.8u

* ---------------------------------------------------------------- coupling and pair bias
* Bottom plates face the followers, which drive them.
xccp      base_p       follower_p                             cap_cmim      w=22u    l=22u      ; 730 fF, 0.8 dB coupling loss
xccn      base_n       follower_n                             cap_cmim      w=22u    l=22u

* vbp must sit one Vbe above a pair emitter of vdd - 1.5 V (about vdd - 0.6 V).
* A lower vbp raises the pair's Vce while its current ramps. The 4 kohm feeds
* slow the bases when vbp falls at power-down, so the tail is off before the
* pair emitter can drop.
xrbiasp   vbp          base_p       vss                       rppd          w=1u     l=15u      ; 4 kohm
xrbiasn   vbp          base_n       vss                       rppd          w=1u     l=15u
xmprep    base_p       precharge_b  vbp          vdd          sg13_hv_pmos  w=20u    l=0.4u   ng=2
+         as=6.8p    ad=3.8p    ps=41.4u   pd=20.8u                                             ; restores the bases after the follower kick
xmpren    base_n       precharge_b  vbp          vdd          sg13_hv_pmos  w=20u    l=0.4u   ng=2
+         as=6.8p    ad=3.8p    ps=41.4u   pd=20.8u

* ---------------------------------------------------------------- pair and loads
xqpp      lo_n         base_p       tail         vss          npn13G2       Nx=6                ; 1.7 mA per emitter at the crest
xqpn      lo_p         base_n       tail         vss          npn13G2       Nx=6
xrloadp   vdd          lo_p         vss                       rppd          w=8u     l=3.6u     ; 126 ohm
xrloadn   vdd          lo_n         vss                       rppd          w=8u     l=3.6u

* ---------------------------------------------------------------- tail
xrtail    tail         tail_switch  vss                       rppd          w=20u    l=6.42u    ; 87 ohm, 10 mA at tt
xmtail    tail_switch  tail_on      vss          vss          sg13_hv_nmos  w=120u   l=0.45u  ng=12
+         as=25.8p   ad=22.8p   ps=145u    pd=125u                                              ; about 15 ohm

* With the tail off the pair emitter would float at a level set by leakage,
* 1.23 V at ff_hot, which leaves 1.39 V across the pair at 2.625 V. The clamp
* ties it to vbp instead (1.125 V across the pair in power-down) and carries
* no current once settled.
xrclamp   tail         clamp        vss                       rppd          w=2u     l=3.5u     ; limits vbp current at turn-on
xmclamp   clamp        tail_on      vbp          vdd          sg13_hv_pmos  w=10u    l=0.4u   ng=2
+         as=3.4p    ad=1.9p    ps=21.4u   pd=10.8u

* ---------------------------------------------------------------- wire loads
* Estimated routing capacitance in the kit's parasitic element. The followers'
* share includes the coupling caps' bottom plates.
xwinp     in_p         vss                                    cparasitic    c=10f
xwinn     in_n         vss                                    cparasitic    c=10f
xwfolp    follower_p   vss                                    cparasitic    c=15f
xwfoln    follower_n   vss                                    cparasitic    c=15f
xwbasep   base_p       vss                                    cparasitic    c=5f
xwbasen   base_n       vss                                    cparasitic    c=5f
xwtail    tail         vss                                    cparasitic    c=10f
xwlop     lo_p         vss                                    cparasitic    c=15f
xwlon     lo_n         vss                                    cparasitic    c=15f
xwtailon  tail_on      vss                                    cparasitic    c=15f
xwfolon   follow_on    vss                                    cparasitic    c=10f
xwenb     enable_b     vss                                    cparasitic    c=3f

.ends vco24_buffer

