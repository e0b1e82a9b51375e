* ----------------------------------------------------------------------------
* vco24_seq.sp   wake-up sequencer behind kit cell buffers
* ----------------------------------------------------------------------------

.subckt vco24_seq vdd_dig vss clk rst_n en band bias_en core_en buf_en band_q ready

* ---------------------------------------------------------------- to logic
* The pins are sensed directly. Input buffer cells would only add about 20%
* to the cost of every point of a whole-circuit run. 13 ps keeps every sum
* of delays off a multiple of the benches' 0.48 ps step: an output event
* that falls exactly on the time grid stops ngspice on a step near 1e-24 s.
.model seq_adc adc_bridge in_low={vdd_dig/2} in_high={vdd_dig/2}
+ rise_delay=13p fall_delay=13p
aadc [clk rst_n en band] [clk_d rst_n_d en_d band_d] seq_adc

* ---------------------------------------------------------------- logic
* The output delay is the clock-to-output time of sg13g2_dfrbp_1 from the
* kit's Liberty (0.1 ns clock slew, 5 fF load, rise and fall averaged):
* 0.34 ns slow at 1.08 V, 0.23 ns typical at 1.2 V, 0.16 ns fast at 1.32 V.
* vdd_dig picks the library, since it is the corner parameter the deck sees.
* The vvp path must stay lower case, because ngspice lowers sim_args.
.param seq_clk_to_q = {vdd_dig < 1.14 ? 340e-12 : (vdd_dig > 1.26 ? 160e-12 : 230e-12)}
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco24_seq.vvp"] delay={seq_clk_to_q}
alogic [clk_d rst_n_d en_d band_d] [bias_en_d core_en_d buf_en_d band_q_d ready_d] seq_logic

* ---------------------------------------------------------------- to analog
.model seq_dac dac_bridge out_low=0 out_high={vdd_dig} out_undef={vdd_dig/2}
+ t_rise=50p t_fall=50p
adac [bias_en_d core_en_d buf_en_d band_q_d ready_d]
+ [bias_en_a core_en_a buf_en_a band_q_a ready] seq_dac

* ---------------------------------------------------------------- drivers
* core_en and buf_en each switch about 2.3 pF of sg13_hv_nmos gate in the
* buffer, so they get buf_16 for edges under 1 ns at 1.08 V; bias_en sees
* under 0.5 pF. ready leaves the macro straight from the bridge, because no
* analog block hangs on it.
xout_bias_en bias_en      bias_en_a  vdd_dig vss sg13g2_buf_8
xout_core_en core_en      core_en_a  vdd_dig vss sg13g2_buf_16
xout_buf_en  buf_en       buf_en_a   vdd_dig vss sg13g2_buf_16
xout_band_q  band_q       band_q_a   vdd_dig vss sg13g2_buf_2

.ends vco24_seq
