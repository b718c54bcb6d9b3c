* mbatspc analog top
.subckt mbatspc ref band0 band1 band2 band3 icp0 icp1 icp2 icp3 p0 p1 p2 p3 s0 s1
+ pre_lo pre_mid pre_hi cal calb pfd_en div_rst_n en clk_out div_out vdd vss

xbias en icp_ref iamp iosc vlo vmid vhi vdd vss bias
xpfd ref div_out pfd_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 pre_lo pre_mid pre_hi vlo vmid vhi icp_ref iamp vctrl
+ vdd vss cp
xlpf vctrl cal calb vmid vdd vss lpf
xvco vctrl band0 band1 band2 band3 en iosc ckp ckn vdd vss vco
xbuf ckn en clk_out vdd vss outbuf
xdiv ckp p0 p1 p2 p3 s0 s1 div_rst_n div_out vdd vss divider

* wires between blocks
cw_up up vss {1f*wire}
cw_upb upb vss {1f*wire}
cw_dn dn vss {1f*wire}
cw_dnb dnb vss {1f*wire}
cw_icp_ref icp_ref vss {1f*wire}
cw_iamp iamp vss {1f*wire}
cw_iosc iosc vss {1f*wire}
cw_vlo vlo vss {1f*wire}
cw_vmid vmid vss {1f*wire}
cw_vhi vhi vss {1f*wire}
cw_vctrl vctrl vss {1f*wire}
cw_ckp ckp vss {1f*wire}
cw_ckn ckn vss {1f*wire}
cw_div_out div_out vss {1f*wire}
.ends mbatspc
