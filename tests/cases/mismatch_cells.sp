* two-level hierarchy for the mismatch draws

.subckt leaf a y vdd vss fins=1
Np y a vdd vdd pmos_lvt l=20n nfin={fins}
Nn y a vss vss nmos_lvt l=20n
+ nfin={fins}
Cw y vss {0.15f*wire}
.ends leaf

.subckt pair a y vdd vss
xfirst a m vdd vss leaf fins=2
xsecond m y vdd vss leaf
Ntail y a vss vss nmos_slvt l=20n nfin=1 delvtrand=0.5
Cw_m m vss {0.15f*wire}
.ends pair
