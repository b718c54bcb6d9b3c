* Pulse-swallow divider, N = 3P + S

.subckt divider ck p0 p1 p2 p3 s0 s1 rst_n dout vdd vss
Xprescaler ck mc pout vdd vss prescaler34
Xcounter pout p0 p1 p2 p3 s0 s1 rst_n mc dout vdd vss counter
Cw_pout pout vss {1f*wire}
Cw_mc mc vss {1f*wire}
.ends
