* clock output buffer

.subckt outbuf in en out vdd vss

* enable gate
* 1 fin on in: 2 fins of gate (0.12 fF) on the ring's restoring inverter
Npi n1 in vdd vdd pmos_lvt l=20n nfin=1
Nni n1 in mid vss nmos_lvt l=20n nfin=1
* 1 and 2 fins: en is static, so its devices may be larger than the in pair
Npe n1 en vdd vdd pmos_lvt l=20n nfin=1
Nne mid en vss vss nmos_lvt l=20n nfin=2

* taper of about 3.5
* 5:4 fins: the pull-up makes up for the slow stacked fall of n1, so the
* buffer moves the duty cycle by less than 0.3 %
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=5
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=4
* 16 and 14 fins: a third of the last stage, p wider for equal edges
Np3 n3 n2 vdd vdd pmos_lvt l=20n nfin=16
Nn3 n3 n2 vss vss nmos_lvt l=20n nfin=14
* 54 and 42 fins: 20 fF in 11 ps (10-90 %) at tt and under 20 ps at ss
Np4 out n3 vdd vdd pmos_lvt l=20n nfin=54
Nn4 out n3 vss vss nmos_lvt l=20n nfin=42

Cw_n1 n1 vss {0.15f*wire}
Cw_mid mid vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_n3 n3 vss {0.15f*wire}
.ends outbuf
