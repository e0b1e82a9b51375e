wrdata sample for the waveform reader tests
* ----------------------------------------------------------------------------
* wrdata_sample.sp   short RC transient written by wrdata
* ----------------------------------------------------------------------------

vin  in  0  pulse(0 1 0.1n 20p 20p 0.4n 1n)
r1   in  out 1k
c1   out 0   0.2p

.control
set wr_singlescale
set wr_vecnames
tran 20p 1n
wrdata wrdata_sample.txt v(in) v(out)
.endc

.end
