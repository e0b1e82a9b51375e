* ----------------------------------------------------------------------------
* vco24.sp   24 GHz switched-band VCO macro, top level
* ----------------------------------------------------------------------------

.subckt vco24 vdd vdd_dig vss iref clk rst_n en band vtune lo_p lo_n ready

* ---------------------------------------------------------------- wake-up sequencer
xseq  vdd_dig vss clk rst_n en band bias_en core_en buf_en band_q ready vco24_seq

* ---------------------------------------------------------------- bias
xbias vdd vss iref bias_en vb1 vb2 casc_p casc_n vco24_bias

* ---------------------------------------------------------------- oscillator
xcore vdd vss tank_p tank_n emit_p emit_n tail_p tail_n vb2 casc_p casc_n out_p out_n vco24_core
xind  tank_p tank_n vb1 emit_p emit_n tail_p tail_n vco24_ind
xtune tank_p tank_n vtune vb1 band_q vdd_dig vss vco24_tune

* ---------------------------------------------------------------- LO buffer
xbuf  vdd vss out_p out_n core_en buf_en lo_p lo_n vco24_buffer
.ends vco24
