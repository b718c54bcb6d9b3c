* 3/4 dual-modulus prescaler with the modulus gate in the feedback path, reference for spice/prescaler34.sp

* Same devices, flip-flops and state sequence as prescaler34. The merged first
* stage is split into static gates g = not(x * bb), x = not(a * mcb), which feed a
* plain TSPC first stage, so n1a = not(b + a*mcb) as before.
.subckt prescaler34_gated_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends

.subckt prescaler34_gated_nand a b y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=1
Npb y b vdd vdd pmos_rvt l=20n nfin=1
Nna y a ns vss nmos_rvt l=20n nfin=1
Nnb ns b vss vss nmos_rvt l=20n nfin=1
Cw_ns ns vss {0.15f*wire}
.ends

.subckt prescaler34_gated ck mc pout vdd vss

* modulus control
Xmcb mc mcb vdd vss prescaler34_gated_inv

* modulus gate, fed back from both flip-flops
Xgx a mcb x vdd vss prescaler34_gated_nand
Xgg x bb g vdd vss prescaler34_gated_nand

* flip-flop A, first stage n1a = not(g)
Npa3 pa2 g vdd vdd pmos_rvt l=20n nfin=1
Npa4 n1a ck pa2 vdd pmos_rvt l=20n nfin=1
Nna1 n1a g vss vss nmos_rvt l=20n nfin=1

* flip-flop A, second and third stages, as in prescaler34
Npa5 n2a ck vdd vdd pmos_rvt l=20n nfin=1
Nna4 n2a n1a na2 vss nmos_rvt l=20n nfin=2
Nna5 na2 ck vss vss nmos_rvt l=20n nfin=2
Npa6 a n2a vdd vdd pmos_rvt l=20n nfin=1
Xn1ab n1a n1ab vdd vss prescaler34_gated_inv
Nna6 a ck na3 vss nmos_rvt l=20n nfin=1
Nna7 na3 n2a na4 vss nmos_rvt l=20n nfin=1
Nna8 na4 n1ab vss vss nmos_rvt l=20n nfin=1
Xab a ab vdd vss prescaler34_gated_inv

* flip-flop B, b follows a
Npb1 pb1 ab vdd vdd pmos_rvt l=20n nfin=1
Npb2 n1b ck pb1 vdd pmos_rvt l=20n nfin=1
Nnb1 n1b ab vss vss nmos_rvt l=20n nfin=1
Npb3 n2b ck vdd vdd pmos_rvt l=20n nfin=1
Nnb2 n2b n1b nb1 vss nmos_rvt l=20n nfin=2
Nnb3 nb1 ck vss vss nmos_rvt l=20n nfin=2
Npb4 b n2b vdd vdd pmos_rvt l=20n nfin=1
Nnb4 b ck nb2 vss nmos_rvt l=20n nfin=1
Nnb5 nb2 n2b nb3 vss nmos_rvt l=20n nfin=1
Nnb6 nb3 ab vss vss nmos_rvt l=20n nfin=1

* output buffer, whose first inverter also gives the gate its bb
Xbuf1 b bb vdd vss prescaler34_gated_inv
Npo pout bb vdd vdd pmos_rvt l=20n nfin=2
Nno pout bb vss vss nmos_rvt l=20n nfin=2

* wire loads
Cw_mcb mcb vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_g g vss {0.15f*wire}
Cw_pa2 pa2 vss {0.15f*wire}
Cw_n1a n1a vss {0.15f*wire}
Cw_n2a n2a vss {0.15f*wire}
Cw_na2 na2 vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_na3 na3 vss {0.15f*wire}
Cw_na4 na4 vss {0.15f*wire}
Cw_n1ab n1ab vss {0.15f*wire}
Cw_ab ab vss {0.15f*wire}
Cw_pb1 pb1 vss {0.15f*wire}
Cw_n1b n1b vss {0.15f*wire}
Cw_n2b n2b vss {0.15f*wire}
Cw_nb1 nb1 vss {0.15f*wire}
Cw_b b vss {0.15f*wire}
Cw_nb2 nb2 vss {0.15f*wire}
Cw_nb3 nb3 vss {0.15f*wire}
Cw_bb bb vss {0.15f*wire}
.ends
