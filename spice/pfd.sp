* tristate phase-frequency detector with delayed reset

* 1 fin unless an instance says otherwise: most gates drive only local nets
.subckt pfd_inv a y vdd vss fins=1
Np y a vdd vdd pmos_slvt l=20n nfin={fins}
Nn y a vss vss nmos_slvt l=20n nfin={fins}
.ends pfd_inv

* input a switches last, so it sits next to the output
.subckt pfd_nand a b y vdd vss fins=1
Npa y a vdd vdd pmos_slvt l=20n nfin={fins}
Npb y b vdd vdd pmos_slvt l=20n nfin={fins}
* twice the fins in the stack: same pull-down as the inverter of that size
Nna y a mid vss nmos_slvt l=20n nfin={2*fins}
Nnb mid b vss vss nmos_slvt l=20n nfin={2*fins}
Cw_mid mid vss {0.15f*wire}
.ends pfd_nand

* Reset delay stage. A dummy inverter (z left open) loads the output with gate
* capacitance, so the delay follows the devices rather than the wire estimate.
* MOS capacitors with all terminals on one rail left the operating point singular.
.subckt pfd_delay a y vdd vss
* 3 fins: a third of the dummy load plus the next stage
Np y a vdd vdd pmos_slvt l=20n nfin=3
Nn y a vss vss nmos_slvt l=20n nfin=3
* 7 + 7 fins of dummy load set the reset pulse
Npl z y vdd vdd pmos_slvt l=20n nfin=7
Nnl z y vss vss nmos_slvt l=20n nfin=7
Cw_z z vss {0.15f*wire}
.ends pfd_delay

* Reset NAND with two stacks in opposite order. Either input may arrive last,
* and a plain stack would make the reset 0.3 ps later for one of them, which is
* a step in the transfer at zero.
.subckt pfd_nandsym a b y vdd vss
* 2 fins: twice the plain NAND, so the wire load matters less
Npa y a vdd vdd pmos_slvt l=20n nfin=2
Npb y b vdd vdd pmos_slvt l=20n nfin=2
* 2 fins a stack, 4 fins of pull-down in all
Nna1 y a mid1 vss nmos_slvt l=20n nfin=2
Nnb1 mid1 b vss vss nmos_slvt l=20n nfin=2
Nnb2 y b mid2 vss nmos_slvt l=20n nfin=2
Nna2 mid2 a vss vss nmos_slvt l=20n nfin=2
Cw_mid1 mid1 vss {0.15f*wire}
Cw_mid2 mid2 vss {0.15f*wire}
.ends pfd_nandsym

* Rising-edge flip-flop with its data tied high, made of two NAND latches. The
* master (m) is set while ck is low and the slave sets on the rising edge. rstb
* clears both, and qb rises one gate after rstb falls. rstb sits at the foot of
* its stacks, where the stack node stays at vss, so that one flip-flop setting
* does not kick rstb and delay the other.
.subckt pfd_ff ck rstb qb vdd vss
xm ck mb m vdd vss pfd_nand
xmb m rstb mb vdd vss pfd_nand
xs ck m sb vdd vss pfd_nand
xq sb qb q vdd vss pfd_nand
* 2 fins: qb carries the output stage and the reset tap
xqb q rstb qb vdd vss pfd_nand fins=2
Cw_m m vss {0.15f*wire}
Cw_mb mb vss {0.15f*wire}
Cw_sb sb vss {0.15f*wire}
Cw_q q vss {0.15f*wire}
.ends pfd_ff

* Both outputs of a pair leave through two stages so that up and upb (dn and dnb)
* cross within a picosecond or two. The true side takes a pass gate in place of
* the first inverter. The reset NAND reads its own tap (fb), because its Miller
* kick on the outputs themselves delays whichever output rises last by 0.2 ps.
.subckt pfd_out qb t tb fb vdd vss
* 2 fins each: the pass gate matches the 2-fin inverter beside it within 1.5 ps
Ntn qb vdd x vss nmos_slvt l=20n nfin=2
Ntp qb vss x vdd pmos_slvt l=20n nfin=2
* 2 fins: a pump switch gate (0.5 fF) and 1 fF of wire in 18 ps (10-90 %) at tt
xt x t vdd vss pfd_inv fins=2
xi qb y vdd vss pfd_inv fins=2
xtb y tb vdd vss pfd_inv fins=2
* 2 fins: drives the symmetric reset NAND
xfb qb fb vdd vss pfd_inv fins=2
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
.ends pfd_out

.subckt pfd ref div en up upb dn dnb vdd vss

* input buffers
* 1 fin: 0.12 fF at the pin, the same on ref and div
xri1 ref refb vdd vss pfd_inv
xri2 refb ckr vdd vss pfd_inv
xdi1 div divb vdd vss pfd_inv
xdi2 divb ckd vdd vss pfd_inv

* flip-flops
xffr ckr rstb upqb vdd vss pfd_ff
xffd ckd rstb dnqb vdd vss pfd_ff

* output drivers
xoutu upqb up upb upfb vdd vss pfd_out
xoutd dnqb dn dnb dnfb vdd vss pfd_out

* reset path
* The reset pulse is the loop delay from up and dn both high back to their fall.
* Every gate in it is SLVT, which spreads least over the corners.
xboth upfb dnfb both vdd vss pfd_nandsym
xd1 both d1 vdd vss pfd_delay
xd2 d1 d2 vdd vss pfd_delay
xd3 d2 d3 vdd vss pfd_delay
xd4 d3 d4 vdd vss pfd_delay
* 2 fins: drives the 4-fin rstb buffer
xen d4 en rst vdd vss pfd_nand fins=2
* 4 fins: rstb fans out to four NAND inputs (18 fins)
xrst rst rstb vdd vss pfd_inv fins=4

Cw_refb refb vss {0.15f*wire}
Cw_ckr ckr vss {0.15f*wire}
Cw_divb divb vss {0.15f*wire}
Cw_ckd ckd vss {0.15f*wire}
Cw_upqb upqb vss {0.15f*wire}
Cw_dnqb dnqb vss {0.15f*wire}
Cw_both both vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_d2 d2 vss {0.15f*wire}
Cw_d3 d3 vss {0.15f*wire}
Cw_d4 d4 vss {0.15f*wire}
Cw_upfb upfb vss {0.15f*wire}
Cw_dnfb dnfb vss {0.15f*wire}
Cw_rst rst vss {0.15f*wire}
Cw_rstb rstb vss {0.15f*wire}
.ends pfd
