* ----------------------------------------------------------------------------
* oscillator.inc   bias, core, tuning and buffer around the tank
* ----------------------------------------------------------------------------
* Every block on from the operating point. The parameters band, vtune and
* iref_set are the deck's.

* ---------------------------------------------------------------- supplies and controls
vdd    vdd_s   0 {vdd}
rdd    vdd_s   vdd 0.5
vdig   vdig_s  0 {vdd_dig}
rdig   vdig_s  vdd_dig 0.5
vtn    vtune_s 0 {vtune}
rtn    vtune_s vtune 100
vband  band_s  0 {band*vdd_dig}
rband  band_s  band_q 50
ven    en_s    0 {vdd_dig}
ren    en_s    enable 50

* ---------------------------------------------------------------- reference current
* pmos mirror at vdd, as the chip's reference block would source it
iref_ref ref_d 0 {iref_set}
xmref  ref_d ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmout  iref  ref_d vdd vdd sg13_hv_pmos w=40u l=4u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* ---------------------------------------------------------------- blocks and LO load
xbias  vdd 0 iref enable vb1 vb2 casc_p casc_n vco24_bias
xcore  vdd 0 tank_p_core tank_n_core emit_p emit_n tail_p_core tail_n_core vb2 casc_p casc_n out_p out_n vco24_core
xind   tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune  tank_p_tune tank_n_tune vtune vb1 band_q vdd_dig 0 vco24_tune
xbuf   vdd 0 out_p out_n enable enable lo_p lo_n vco24_buffer

* Drawn wiring of the core, from its layout script's include: the tank line
* and the C1-to-C2 line in series with the core's tank pin, the links to the
* tuning network, and the tail lines in series with RE.
xwtank_p tank_p    tank_p_w    vco24_core_wire_tank
xwemit_p tank_p_w tank_p_core vco24_core_wire_emit_p
xwtank_n tank_n    tank_n_w    vco24_core_wire_tank
xwemit_n tank_n_w tank_n_core vco24_core_wire_emit_n
xwlink_p tank_p    tank_p_tune vco24_core_wire_link
xwlink_n tank_n    tank_n_tune vco24_core_wire_link
xwtail_p tail_p_core tail_p vco24_core_wire_tail
xwtail_n tail_n_core tail_n vco24_core_wire_tail

rload  lo_p lo_n 100

* ---------------------------------------------------------------- operating point
* From a cold start with the band switch on, the operating point failed at
* 85 C (gmin and source stepping both gave up on the replica). A nodeset near
* the running bias is released before the final solution.
.nodeset v(vb1)=1.1 v(vb2)=2.08
