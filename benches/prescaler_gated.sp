* 3/4 dual-modulus prescaler with the modulus gate in front of the first flip-flop, reference for spice/prescaler34.sp

* Both flip-flops are copies of prescaler34's flip-flop B, devices and sizes alike,
* whose third stage is pulled down through its own input. Two NAND2 form the first
* input d = not(not(a*mcb) * bb) = b + a*mcb, so a = not(d) runs the state sequence
* of prescaler34 without its n1ab inverter. The NAND2 pair divided to 13.94 GHz at
* tt against 13.38 GHz for one OAI21 of ab, mc and bb, so the reference takes it.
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

* modulus control and gate
Xmcb mc mcb vdd vss prescaler34_gated_inv
Xgx a mcb x vdd vss prescaler34_gated_nand
Xgd x bb d vdd vss prescaler34_gated_nand

* flip-flop A, a = not(d)
Npa1 pa1 d vdd vdd pmos_rvt l=20n nfin=1
Npa2 n1a ck pa1 vdd pmos_rvt l=20n nfin=1
Nna1 n1a d vss vss nmos_rvt l=20n nfin=1
Npa3 n2a ck vdd vdd pmos_rvt l=20n nfin=1
Nna2 n2a n1a na1 vss nmos_rvt l=20n nfin=2
Nna3 na1 ck vss vss nmos_rvt l=20n nfin=2
Npa4 a n2a vdd vdd pmos_rvt l=20n nfin=1
Nna4 a ck na2 vss nmos_rvt l=20n nfin=1
Nna5 na2 n2a na3 vss nmos_rvt l=20n nfin=1
Nna6 na3 d vss vss nmos_rvt l=20n nfin=1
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
Cw_d d vss {0.15f*wire}
Cw_pa1 pa1 vss {0.15f*wire}
Cw_n1a n1a vss {0.15f*wire}
Cw_n2a n2a vss {0.15f*wire}
Cw_na1 na1 vss {0.15f*wire}
Cw_a a vss {0.15f*wire}
Cw_na2 na2 vss {0.15f*wire}
Cw_na3 na3 vss {0.15f*wire}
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
