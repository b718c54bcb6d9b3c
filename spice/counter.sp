* Swallow and program counters on pout, TSPC flip-flops with merged input logic

* static gates
* 1 fin: 16 ps FO4 at ss (inverter table). pout runs at 1.83 GHz at most, and the
* longest path from a clock edge to a flip-flop input is about six gates.
.subckt counter_inv a y vdd vss
Np y a vdd vdd pmos_rvt l=20n nfin=1
Nn y a vss vss nmos_rvt l=20n nfin=1
.ends

.subckt counter_inv2 a y vdd vss
* 2 fins: drives a port and its 1 fF wire
Np y a vdd vdd pmos_rvt l=20n nfin=2
Nn y a vss vss nmos_rvt l=20n nfin=2
.ends

.subckt counter_nand2 a b y vdd vss
Npa y a vdd vdd pmos_rvt l=20n nfin=1
Npb y b vdd vdd pmos_rvt l=20n nfin=1
Nna y a m vss nmos_rvt l=20n nfin=1
Nnb m b vss vss nmos_rvt l=20n nfin=1
Cw_m m vss {0.15f*wire}
.ends

.subckt counter_nor2 a b y vdd vss
Npa m a vdd vdd pmos_rvt l=20n nfin=1
Npb y b m vdd pmos_rvt l=20n nfin=1
Nna y a vss vss nmos_rvt l=20n nfin=1
Nnb y b vss vss nmos_rvt l=20n nfin=1
Cw_m m vss {0.15f*wire}
.ends

* y = not(a*b + c*d)
.subckt counter_aoi22 a b c d y vdd vss
Npa m a vdd vdd pmos_rvt l=20n nfin=1
Npb m b vdd vdd pmos_rvt l=20n nfin=1
Npc y c m vdd pmos_rvt l=20n nfin=1
Npd y d m vdd pmos_rvt l=20n nfin=1
Nna y a ma vss nmos_rvt l=20n nfin=1
Nnb ma b vss vss nmos_rvt l=20n nfin=1
Nnc y c md vss nmos_rvt l=20n nfin=1
Nnd md d vss vss nmos_rvt l=20n nfin=1
Cw_m m vss {0.15f*wire}
Cw_ma ma vss {0.15f*wire}
Cw_md md vss {0.15f*wire}
.ends

* clocked inverter, y = not(a) while en is high and enb low
* 1 fin: drives one storage node and the 1-fin gates on it
.subckt counter_cinv a en enb y vdd vss
Npa u a vdd vdd pmos_rvt l=20n nfin=1
Npe y enb u vdd pmos_rvt l=20n nfin=1
Nne y en m vss nmos_rvt l=20n nfin=1
Nna m a vss vss nmos_rvt l=20n nfin=1
Cw_u u vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
.ends

* TSPC first stages, n1 = not(g) while ck is low
.subckt counter_sample d ck n1 vdd vss
Npd u d vdd vdd pmos_rvt l=20n nfin=1
Npk n1 ck u vdd pmos_rvt l=20n nfin=1
Nnd n1 d vss vss nmos_rvt l=20n nfin=1
Cw_u u vss {0.15f*wire}
.ends

* g = a*b
.subckt counter_sample_and a b ck n1 vdd vss
Npa u a vdd vdd pmos_rvt l=20n nfin=1
Npb u b vdd vdd pmos_rvt l=20n nfin=1
Npk n1 ck u vdd pmos_rvt l=20n nfin=1
Nna n1 a m vss nmos_rvt l=20n nfin=1
Nnb m b vss vss nmos_rvt l=20n nfin=1
Cw_u u vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
.ends

* g = a*b + c
.subckt counter_sample_ao a b c ck n1 vdd vss
Npc u1 c vdd vdd pmos_rvt l=20n nfin=1
Npa u2 a u1 vdd pmos_rvt l=20n nfin=1
Npb u2 b u1 vdd pmos_rvt l=20n nfin=1
Npk n1 ck u2 vdd pmos_rvt l=20n nfin=1
Nna n1 a m vss nmos_rvt l=20n nfin=1
Nnb m b vss vss nmos_rvt l=20n nfin=1
Nnc n1 c vss vss nmos_rvt l=20n nfin=1
Cw_u1 u1 vss {0.15f*wire}
Cw_u2 u2 vss {0.15f*wire}
Cw_m m vss {0.15f*wire}
.ends

* TSPC second and third stages, q = n1 sampled at the rising edge, held high by rst
.subckt counter_latch n1 ck rst q vdd vss
Npk u ck vdd vdd pmos_rvt l=20n nfin=1
Npr n2 rst u vdd pmos_rvt l=20n nfin=1
* 2 fins: n2 falls before the third stage has pulled q far
Nn1 n2 n1 m1 vss nmos_rvt l=20n nfin=2
Nnk m1 ck vss vss nmos_rvt l=20n nfin=2
Nnr n2 rst vss vss nmos_rvt l=20n nfin=1
Xn1b n1 n1b vdd vss counter_inv
Npq q n2 vdd vdd pmos_rvt l=20n nfin=1
* pull-down also gated by not(n1), so q cannot dip while it holds high
Nqk q ck m2 vss nmos_rvt l=20n nfin=1
Nq2 m2 n2 m3 vss nmos_rvt l=20n nfin=1
Nq1 m3 n1b vss vss nmos_rvt l=20n nfin=1
Cw_u u vss {0.15f*wire}
Cw_n2 n2 vss {0.15f*wire}
Cw_m1 m1 vss {0.15f*wire}
Cw_n1b n1b vss {0.15f*wire}
Cw_m2 m2 vss {0.15f*wire}
Cw_m3 m3 vss {0.15f*wire}
.ends

* Reset synchroniser, a static flip-flop on the falling clock edge. rst_n low
* clears both latches at once through their NAND gates, and released rises
* only after a falling edge, while pout stays low for two input periods. Reset
* can last any time, with pout stopped, so every node is driven in both clock
* phases.
.subckt counter_reset_sync rst_n ck released vdd vss
* 1 fin throughout: each node drives two to four 1-fin gates, and released has
* two input periods to settle
Xsb ck sb vdd vss counter_inv
Xs sb s vdd vss counter_inv

* master, transparent while s is high, y high in reset
Npx x sb vdd vdd pmos_rvt l=20n nfin=1
Xmy x rst_n y vdd vss counter_nand2
Xmf y sb s x vdd vss counter_cinv

* slave, transparent while s is low, released = not(y)
Xsi y sb s released vdd vss counter_cinv
Xsq released rst_n q vdd vss counter_nand2
Xsf q s sb released vdd vss counter_cinv

Cw_sb sb vss {0.15f*wire}
Cw_s s vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
.ends

.subckt counter pout p0 p1 p2 p3 s0 s1 rst_n mc dout vdd vss
* The program counter c counts down from P to 1 and loads P and S on the edge
* after c = 1. The swallow counter is a two-stage shift register loaded with
* (S > 0, S > 1), whose first stage is mc, so the first S prescaler cycles of an
* output cycle divide by 4. dout is high for the prescaler cycle after each load.
* Reset holds every flip-flop output high, which is c = 1, mc = 0 and dout = 0,
* so the first clock after release loads P and S.
* rst_n reaches the flip-flops through a synchroniser on pout's falling edge,
* so rst falls while pout is low. A fall of rst as ck rises leaves the second
* stages half precharged, and the flip-flops that load a 0 then stall mid-rail
* for a whole prescaler cycle.

* clock and reset buffers
Xckb pout ckb vdd vss counter_inv
* 3 fins: 7 flip-flops, 5 fins of clock gate each
Npck ck ckb vdd vdd pmos_rvt l=20n nfin=3
Nnck ck ckb vss vss nmos_rvt l=20n nfin=3
Xsync rst_n ck released vdd vss counter_reset_sync
* 2 fins: 14 fins of reset gate
Xrst released rst vdd vss counter_inv2

* terminal count at c = 1
Xna c0 c1b na vdd vss counter_nand2
Xnb c2b c3b nb vdd vss counter_nand2
Xtc na nb tc vdd vss counter_nor2

* decrement
Xc0b c0 c0b vdd vss counter_inv
Xc1 c1b c1 vdd vss counter_inv
Xc2 c2b c2 vdd vss counter_inv
Xc3 c3b c3 vdd vss counter_inv
Xx1 c1 c0b c1b c0 e1 vdd vss counter_aoi22
Xv2 c0b c1b v2 vdd vss counter_nand2
Xv2b v2 v2b vdd vss counter_inv
Xx2 c2 v2b c2b v2 e2 vdd vss counter_aoi22
Xv3 v2b c2b v3 vdd vss counter_nand2
Xv3b v3 v3b vdd vss counter_inv
Xx3 c3 v3b c3b v3 e3 vdd vss counter_aoi22

* program counter, loads p at terminal count
Xl0 tc p0 l0 vdd vss counter_nand2
Xs0 l0 c0 ck g0 vdd vss counter_sample_and
Xf0 g0 ck rst c0 vdd vss counter_latch
Xs1 tc p1 e1 ck g1 vdd vss counter_sample_ao
Xf1 g1 ck rst c1b vdd vss counter_latch
Xs2 tc p2 e2 ck g2 vdd vss counter_sample_ao
Xf2 g2 ck rst c2b vdd vss counter_latch
Xs3 tc p3 e3 ck g3 vdd vss counter_sample_ao
Xf3 g3 ck rst c3b vdd vss counter_latch

* swallow counter, a two-stage shift register loaded with s at terminal count
Xsn s0 s1 sn vdd vss counter_nor2
Xsa sn sa vdd vss counter_inv
Xx2i x2b x2 vdd vss counter_inv
Xs4 tc sa x2 ck g4 vdd vss counter_sample_ao
Xf4 g4 ck rst x1b vdd vss counter_latch
Xs5 tc s1 ck g5 vdd vss counter_sample_and
Xf5 g5 ck rst x2b vdd vss counter_latch
Xmc x1b mc vdd vss counter_inv2

* output, high for the first prescaler cycle
Xs6 tc ck g6 vdd vss counter_sample
Xf6 g6 ck rst doutb vdd vss counter_latch
Xo1 doutb dout vdd vss counter_inv2

* wire loads
Cw_ckb ckb vss {0.15f*wire}
Cw_ck ck vss {0.15f*wire}
Cw_released released vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_na na vss {0.15f*wire}
Cw_nb nb vss {0.15f*wire}
Cw_tc tc vss {0.15f*wire}
Cw_c0 c0 vss {0.15f*wire}
Cw_c0b c0b vss {0.15f*wire}
Cw_c1 c1 vss {0.15f*wire}
Cw_c1b c1b vss {0.15f*wire}
Cw_c2 c2 vss {0.15f*wire}
Cw_c2b c2b vss {0.15f*wire}
Cw_c3 c3 vss {0.15f*wire}
Cw_c3b c3b vss {0.15f*wire}
Cw_e1 e1 vss {0.15f*wire}
Cw_v2 v2 vss {0.15f*wire}
Cw_v2b v2b vss {0.15f*wire}
Cw_e2 e2 vss {0.15f*wire}
Cw_v3 v3 vss {0.15f*wire}
Cw_v3b v3b vss {0.15f*wire}
Cw_e3 e3 vss {0.15f*wire}
Cw_l0 l0 vss {0.15f*wire}
Cw_g0 g0 vss {0.15f*wire}
Cw_g1 g1 vss {0.15f*wire}
Cw_g2 g2 vss {0.15f*wire}
Cw_g3 g3 vss {0.15f*wire}
Cw_sn sn vss {0.15f*wire}
Cw_sa sa vss {0.15f*wire}
Cw_x2 x2 vss {0.15f*wire}
Cw_x2b x2b vss {0.15f*wire}
Cw_g4 g4 vss {0.15f*wire}
Cw_x1b x1b vss {0.15f*wire}
Cw_g5 g5 vss {0.15f*wire}
Cw_g6 g6 vss {0.15f*wire}
Cw_doutb doutb vss {0.15f*wire}
.ends
