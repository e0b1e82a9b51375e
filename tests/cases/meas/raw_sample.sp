raw sample for the waveform reader tests
* ----------------------------------------------------------------------------
* raw_sample.sp   sine through an RC, written as a binary raw file
* ----------------------------------------------------------------------------

vin  in  0  sin(0.5 1 1G)
r1   in  out 1k
c1   out 0   0.1p

.control
set num_threads=1
tran 10p 2n 0 10p
write raw_sample.raw v(in) v(out)
.endc

.end
