* cp: replica-biased current-steering charge pump with 4-bit trim and preset switches

.subckt cp_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends cp_inv

* one trim bit: passes the bias to the segment gates, or parks them off
.subckt cp_bit en enb vbn vbp gn gp vdd vss
Nnp vbn en gn vss nmos_lvt l=20n nfin=1
Npp vbn enb gn vdd pmos_lvt l=20n nfin=1
Nnoff gn enb vss vss nmos_lvt l=20n nfin=1
Nnp2 vbp en gp vss nmos_lvt l=20n nfin=1
Npp2 vbp enb gp vdd pmos_lvt l=20n nfin=1
Npoff gp en vdd vdd pmos_lvt l=20n nfin=1
.ends cp_bit

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 pre_lo pre_mid pre_hi vlo vmid vhi icp_ref iamp vctrl vdd vss

* unit reference: 1 uA a fin, gm/ID about 20, saturated from 0.15 V of drain
Nref icp_ref icp_ref vss vss nmos_lvt l=100n nfin=10

* trim bits
Xinv0 icp0 icp0b vdd vss cp_inv
Xinv1 icp1 icp1b vdd vss cp_inv
Xinv2 icp2 icp2b vdd vss cp_inv
Xinv3 icp3 icp3b vdd vss cp_inv
Xbit0 icp0 icp0b icp_ref vbp gn0 gp0 vdd vss cp_bit
Xbit1 icp1 icp1b icp_ref vbp gn1 gp1 vdd vss cp_bit
Xbit2 icp2 icp2b icp_ref vbp gn2 gp2 vdd vss cp_bit
Xbit3 icp3 icp3b icp_ref vbp gn3 gp3 vdd vss cp_bit

* sink, 10 fixed units and 1, 2, 4, 8 switched
Nsnk sn icp_ref vss vss nmos_lvt l=100n nfin=10
Nsnk0 sn gn0 vss vss nmos_lvt l=100n nfin=1
Nsnk1 sn gn1 vss vss nmos_lvt l=100n nfin=2
Nsnk2 sn gn2 vss vss nmos_lvt l=100n nfin=4
Nsnk3 sn gn3 vss vss nmos_lvt l=100n nfin=8

* source, 2 fins a unit at 0.5 uA/fin, SLVT: at vctrl = 0.5 V and 0.665 V supply only 0.14 V of Vsd
* is left, and the low threshold keeps vbp above the amplifier's tail there
Nsrc sp vbp vdd vdd pmos_slvt l=100n nfin=20
Nsrc0 sp gp0 vdd vdd pmos_slvt l=100n nfin=2
Nsrc1 sp gp1 vdd vdd pmos_slvt l=100n nfin=4
Nsrc2 sp gp2 vdd vdd pmos_slvt l=100n nfin=8
Nsrc3 sp gp3 vdd vdd pmos_slvt l=100n nfin=16

* steering switches, 4 SLVT fins (device table: 11 uA/fin at Vgs 0.35 V): 25 uA with about 0.1 V across
* at the window's far end
Nupon sp upb vctrl vdd pmos_slvt l=20n nfin=4
Nupoff sp up dump vdd pmos_slvt l=20n nfin=4
Ndnon vctrl dn sn vss nmos_slvt l=20n nfin=4
Ndnoff dump dnb sn vss nmos_slvt l=20n nfin=4

* replica branch, an exact copy with both switches held on
Nrsnk snr icp_ref vss vss nmos_lvt l=100n nfin=10
Nrsnk0 snr gn0 vss vss nmos_lvt l=100n nfin=1
Nrsnk1 snr gn1 vss vss nmos_lvt l=100n nfin=2
Nrsnk2 snr gn2 vss vss nmos_lvt l=100n nfin=4
Nrsnk3 snr gn3 vss vss nmos_lvt l=100n nfin=8
Nrsrc spr vbp vdd vdd pmos_slvt l=100n nfin=20
Nrsrc0 spr gp0 vdd vdd pmos_slvt l=100n nfin=2
Nrsrc1 spr gp1 vdd vdd pmos_slvt l=100n nfin=4
Nrsrc2 spr gp2 vdd vdd pmos_slvt l=100n nfin=8
Nrsrc3 spr gp3 vdd vdd pmos_slvt l=100n nfin=16
Nrup spr vss vrep vdd pmos_slvt l=20n nfin=4
Nrdn vrep vdd snr vss nmos_slvt l=20n nfin=4

* amplifier tails, 5 uA in and 2.5 uA each out
Namp iamp iamp vss vss nmos_lvt l=100n nfin=4
Ntail1 tail1 iamp vss vss nmos_lvt l=100n nfin=2
Ntail2 tail2 iamp vss vss nmos_lvt l=100n nfin=2

* replica amplifier: vbp moves until vrep equals vctrl, so the source matches the sink
* SLVT pair at 0.3 uA/fin (gmid table, 0.25 uA/fin: gm/ID 34, Vgs 0.15 V) leaves the tail 50 mV at vctrl = 0.2 V
Nra1 ad1 vrep tail1 vss nmos_slvt l=20n nfin=4
Nra2 vbp vctrl tail1 vss nmos_slvt l=20n nfin=4
* SLVT load: Vsg near 0.17 V keeps the pair saturated at vctrl = 0.5 V
Nral1 ad1 ad1 vdd vdd pmos_slvt l=20n nfin=2
Nral2 vbp ad1 vdd vdd pmos_slvt l=20n nfin=2
* dominant pole, and a quiet reference for the sources
Cbp vbp vdd {2p*cscale}

* dump buffer: holds the unused switch side at vctrl, so sp and sn never jump
* It can source or sink only its 2.5 uA tail. A single-sided pulse longer than a few ns (acquisition)
* runs dump to a rail, and the next switch-over then shares the charge of sp or sn once.
Nda1 dd1 vctrl tail2 vss nmos_slvt l=20n nfin=4
Nda2 dump dump tail2 vss nmos_slvt l=20n nfin=4
Ndal1 dd1 dd1 vdd vdd pmos_slvt l=20n nfin=2
Ndal2 dump dd1 vdd vdd pmos_slvt l=20n nfin=2
Cdump dump vss {1p*cscale}

* preset switches
* Off leakage is small because the tap and vctrl both sit 0.17 V or more inside the rails,
* which reverse-biases both gates. LVT fins, weighted to the device that conducts best at each tap,
* give 80 ohm or less at ss.
Xinvlo pre_lo pre_lob vdd vss cp_inv
Xinvmid pre_mid pre_midb vdd vss cp_inv
Xinvhi pre_hi pre_hib vdd vss cp_inv
Nplon vctrl pre_lo vlo vss nmos_lvt l=20n nfin=160
Nplop vctrl pre_lob vlo vdd pmos_lvt l=20n nfin=80
Npmn vctrl pre_mid vmid vss nmos_lvt l=20n nfin=160
Npmp vctrl pre_midb vmid vdd pmos_lvt l=20n nfin=160
Nphn vctrl pre_hi vhi vss nmos_lvt l=20n nfin=80
Nphp vctrl pre_hib vhi vdd pmos_lvt l=20n nfin=240

Cw_icp0b icp0b vss {0.15f*wire}
Cw_icp1b icp1b vss {0.15f*wire}
Cw_icp2b icp2b vss {0.15f*wire}
Cw_icp3b icp3b vss {0.15f*wire}
Cw_gn0 gn0 vss {0.15f*wire}
Cw_gn1 gn1 vss {0.15f*wire}
Cw_gn2 gn2 vss {0.15f*wire}
Cw_gn3 gn3 vss {0.15f*wire}
Cw_gp0 gp0 vss {0.15f*wire}
Cw_gp1 gp1 vss {0.15f*wire}
Cw_gp2 gp2 vss {0.15f*wire}
Cw_gp3 gp3 vss {0.15f*wire}
Cw_sn sn vss {0.15f*wire}
Cw_sp sp vss {0.15f*wire}
Cw_snr snr vss {0.15f*wire}
Cw_spr spr vss {0.15f*wire}
Cw_vrep vrep vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_dump dump vss {0.15f*wire}
Cw_tail1 tail1 vss {0.15f*wire}
Cw_tail2 tail2 vss {0.15f*wire}
Cw_ad1 ad1 vss {0.15f*wire}
Cw_dd1 dd1 vss {0.15f*wire}
Cw_pre_lob pre_lob vss {0.15f*wire}
Cw_pre_midb pre_midb vss {0.15f*wire}
Cw_pre_hib pre_hib vss {0.15f*wire}
.ends cp
