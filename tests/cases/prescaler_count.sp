* nested subcircuits for the prescaler bench's device count
.subckt count_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends

.subckt count_pair a y vdd vss
Xone a m vdd vss count_inv
Xtwo m y vdd vss
+ count_inv
Cw_m m vss {0.15f*wire}
.ends

.subckt count_top ck mc pout vdd vss
* N in a comment is no device
Xpair ck m vdd vss count_pair
Nkeep pout m vdd vdd pmos_rvt l=20n nfin=2
Rload pout vss {1k*rscale}
.ends

.subckt count_loop a y vdd vss
Xself a y vdd vss count_loop
.ends

.subckt count_broken a y vdd vss
Xmissing a y vdd vss count_nowhere
.ends
