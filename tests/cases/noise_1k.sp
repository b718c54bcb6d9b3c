* 1 kohm resistor alone, noise at 25 C
.temp 25
i1 0 a dc 0 ac 1
r1 a 0 1k
.control
set filetype=ascii
noise v(a) i1 dec 2 1e3 1e6 1
setplot noise1
write noise_1k.raw
.endc
.end
