vco24_buffer input admittance at 24 GHz
* ----------------------------------------------------------------------------
* buffer_input.sp   load on the core collectors, pair on and off
* ----------------------------------------------------------------------------
* A differential AC current into in_p and in_n, with the core's 24 ohm
* loads to a source at the running collector level. The core's loads are
* taken out of the admittance, so each side's figure is the buffer's own,
* its 10 fF wire load included. Then the gate load on each enable pin.

.include ../../../spice/vco24_buffer.sp

.param vdd=2.5 vdd_dig=1.2
.param core_drop=0.13 pair_on=1 drive=0.5 core_ac=0 pair_ac=0

* ---------------------------------------------------------------- supplies and controls
vdd      vdd_s    0        {vdd}
rdd      vdd_s    vdd      0.5
vcore    core_s   0        dc {vdd_dig} ac {core_ac}
rcore    core_s   core_en  50
vpair    pair_s   0        dc {pair_on*vdd_dig} ac {pair_ac}
rpair    pair_s   buf_en   50

* ---------------------------------------------------------------- core collectors and LO load
vout     out_s    0        {vdd - core_drop}
rout_p   out_s    in_p     24
rout_n   out_s    in_n     24
idrv_p   0        in_p     dc 0 ac {drive}
idrv_n   0        in_n     dc 0 ac {-drive}
xbuf     vdd 0 in_p in_n core_en buf_en lo_p lo_n vco24_buffer
rload    lo_p     lo_n     100
clop     lo_p     0        15f
clon     lo_n     0        15f

.control
set num_threads=1

* ---------------------------------------------------------------- input, pair on and off
ac lin 1 24e9 24e9
let admittance = 0.5/(v(in_p) - v(in_n)) - 1/48
let cin_run_ff = 2e15*imag(admittance)/(2*pi*24e9)
let gin_run_us = 2e6*real(admittance)
print cin_run_ff gin_run_us
alterparam pair_on=0
reset
ac lin 1 24e9 24e9
let admittance = 0.5/(v(in_p) - v(in_n)) - 1/48
let cin_wait_ff = 2e15*imag(admittance)/(2*pi*24e9)
let gin_wait_us = 2e6*real(admittance)
print cin_wait_ff gin_wait_us

* ---------------------------------------------------------------- enable pin loads, both high
alterparam pair_on=1
alterparam drive=0
alterparam core_ac=1
reset
ac lin 1 1e6 1e6
let core_en_pf = 1e12*imag((v(core_s) - v(core_en))/50/v(core_en))/(2*pi*1e6)
print core_en_pf
alterparam core_ac=0
alterparam pair_ac=1
reset
ac lin 1 1e6 1e6
let buf_en_pf = 1e12*imag((v(pair_s) - v(buf_en))/50/v(buf_en))/(2*pi*1e6)
print buf_en_pf
.endc
.end
