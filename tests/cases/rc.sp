rc step response for the waveform reader tests
V1 a 0 PULSE(0 0.7 100p 15p 15p 1n 3n)
R1 a b 1k
C1 b 0 1p
.tran 20p 1.2n 0 20p
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc_wrdata.txt v(a) v(b)
set filetype=binary
write rc.raw v(a) v(b)
.endc
.end
