* lpf: R in series with C1, C2 across, and the calibration switches

.subckt lpf vctrl cal calb vmid vdd vss
R1 vctrl nr {8.7k*rscale}
C2 vctrl vss {2.3p*cscale}
C1 nc1 vss {70p*cscale}

* series switch, closed in normal operation
* 64 LVT fins each: under 0.25 kohm from 0.2 to 0.5 V at ss
Nsern nr calb nc1 vss nmos_lvt l=20n nfin=64
Nserp nr cal nc1 vdd pmos_lvt l=20n nfin=64

* hold switch, closed during calibration
Nholdn nc1 cal vmid vss nmos_lvt l=20n nfin=48
Nholdp nc1 calb vmid vdd pmos_lvt l=20n nfin=48

Cw_nr nr vss {0.15f*wire}
Cw_nc1 nc1 vss {0.15f*wire}
.ends lpf
