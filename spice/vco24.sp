* ----------------------------------------------------------------------------
* vco24.sp   24 GHz switched-band VCO macro, top level
* ----------------------------------------------------------------------------

.subckt vco24 vdd vdd_dig vss iref clk rst_n en band vtune lo_p lo_n ready

* ---------------------------------------------------------------- wake-up sequencer
xseq  vdd_dig vss clk rst_n en band bias_en core_en buf_en band_q ready vco24_seq

* ---------------------------------------------------------------- bias
xbias vdd vss iref bias_en vb1 vb2 casc_p casc_n vco24_bias

* ---------------------------------------------------------------- oscillator
xcore vdd vss tank_p_core tank_n_core emit_p emit_n tail_p_core tail_n_core vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p_tune tank_n_tune vtune vb1 band_q vdd_dig vss vco24_tune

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

* ---------------------------------------------------------------- LO buffer
xbuf  vdd vss out_p out_n core_en buf_en lo_p lo_n vco24_buffer
.ends vco24
