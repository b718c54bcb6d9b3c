* 3/4 dual-modulus prescaler of two TSPC flip-flops, modulus gate merged into the first

* 1 fin: 11.7 ps FO4 at tt and 16.1 ps at ss (inverter table)
.subckt prescaler34_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends

* The state (a, b) runs 00, 10, 11, 01 with mc high and 00, 10, 01 with mc low,
* so mc only matters in state 10, and b rises on the edge that reads it. Every
* device is RVT: at ss and 125 C a pmos leaks 1.1 nA a fin (device table), about
* 1 mV in the 250 ps that a node floats at 2 GHz.
.subckt prescaler34 ck mc pout vdd vss

* modulus control
Xmcb mc mcb vdd vss prescaler34_inv

* flip-flop A, first stage n1a = not(b + a*mcb)
* 1 fin throughout: a few 12 ps gate delays against the 91 ps half period at 5.5 GHz
Npa1 pa1 a vdd vdd pmos_rvt l=20n nfin=1
Npa2 pa1 mcb vdd vdd pmos_rvt l=20n nfin=1
Npa3 pa2 b pa1 vdd pmos_rvt l=20n nfin=1
Npa4 n1a ck pa2 vdd pmos_rvt l=20n nfin=1
Nna1 n1a b vss vss nmos_rvt l=20n nfin=1
Nna2 n1a a na1 vss nmos_rvt l=20n nfin=1
Nna3 na1 mcb vss vss nmos_rvt l=20n nfin=1

* flip-flop A, second and third stages
Npa5 n2a ck vdd vdd pmos_rvt l=20n nfin=1
* 2 fins: n2a falls before the third stage has pulled a far
Nna4 n2a n1a na2 vss nmos_rvt l=20n nfin=2
Nna5 na2 ck vss vss nmos_rvt l=20n nfin=2
Npa6 a n2a vdd vdd pmos_rvt l=20n nfin=1
* Pull-down also gated by not(n1a). Without it a dips to 0.45 V at ss when it
* holds high across an edge.
Xn1ab n1a n1ab vdd vss prescaler34_inv
Nna6 a ck na3 vss nmos_rvt l=20n nfin=1
Nna7 na3 n2a na4 vss nmos_rvt l=20n nfin=1
Nna8 na4 n1ab vss vss nmos_rvt l=20n nfin=1
Xab a ab vdd vss prescaler34_inv

* flip-flop B, b follows a
Npb1 pb1 ab vdd vdd pmos_rvt l=20n nfin=1
Npb2 n1b ck pb1 vdd pmos_rvt l=20n nfin=1
Nnb1 n1b ab vss vss nmos_rvt l=20n nfin=1
Npb3 n2b ck vdd vdd pmos_rvt l=20n nfin=1
* 2 fins: as in flip-flop A
Nnb2 n2b n1b nb1 vss nmos_rvt l=20n nfin=2
Nnb3 nb1 ck vss vss nmos_rvt l=20n nfin=2
Npb4 b n2b vdd vdd pmos_rvt l=20n nfin=1
* Pull-down also gated by ab (the input, equal to not(n1b)), so b does not dip
* while it holds high. b clocks the counters, where a dip would count.
Nnb4 b ck nb2 vss nmos_rvt l=20n nfin=1
Nnb5 nb2 n2b nb3 vss nmos_rvt l=20n nfin=1
Nnb6 nb3 ab vss vss nmos_rvt l=20n nfin=1

* output buffer
Xbuf1 b bb vdd vss prescaler34_inv
* 2 fins: 1 fF of wire and the counters' 1-fin clock input
Npo pout bb vdd vdd pmos_rvt l=20n nfin=2
Nno pout bb vss vss nmos_rvt l=20n nfin=2

* wire loads
Cw_mcb mcb vss {0.15f*wire}
Cw_pa1 pa1 vss {0.15f*wire}
Cw_pa2 pa2 vss {0.15f*wire}
Cw_n1a n1a vss {0.15f*wire}
Cw_na1 na1 vss {0.15f*wire}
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
