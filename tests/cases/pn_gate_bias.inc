* ----------------------------------------------------------------------------
* pn_gate_bias.inc   varactor gate bias of known noise
* ----------------------------------------------------------------------------
* Each gate sits on 300 ohm to vtune and 600 ohm to ground, 200 ohm in all,
* and the two gates' resistors are independent, so the mean gate voltage
* less vtune carries 4kT 200 / 2 of noise: 1.288 nV/rtHz at 27 C.

.subckt gate_bias vtune
rtop_p vtune  gate_p 300
rbot_p gate_p 0      600
rtop_n vtune  gate_n 300
rbot_n gate_n 0      600
.ends gate_bias

vtn   vtune_s 0 0
rtn   vtune_s vtune 0.001
xtune vtune gate_bias
