* cp: current-steering charge pump balanced on its main branch, 4-bit trim, preset switches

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

* source, 4 fins a unit at 0.25 uA/fin
* The balance sets vbp at the operating point, so the source still matches the sink where it
* nears triode at the top of the window (0.665 V, vctrl 0.5 V), up to 1.5 times this unit current.
Nsrc sp vbp vdd vdd pmos_slvt l=100n nfin=40
Nsrc0 sp gp0 vdd vdd pmos_slvt l=100n nfin=4
Nsrc1 sp gp1 vdd vdd pmos_slvt l=100n nfin=8
Nsrc2 sp gp2 vdd vdd pmos_slvt l=100n nfin=16
Nsrc3 sp gp3 vdd vdd pmos_slvt l=100n nfin=32

* switch drivers
* Each switch gate takes the other phase through one inverter, so both steering crossings pair an
* NMOS-driven fall with a PMOS-driven rise, and the detector sees 8 fins a pin, not a switch pair.
* 4 fins: about 10 ps edges into 13 fins of gates
Nupdp upb_i up vdd vdd pmos_slvt l=20n nfin=4
Nupdn upb_i up vss vss nmos_slvt l=20n nfin=4
Nupbdp up_i upb vdd vdd pmos_slvt l=20n nfin=4
Nupbdn up_i upb vss vss nmos_slvt l=20n nfin=4
Ndndp dnb_i dn vdd vdd pmos_slvt l=20n nfin=4
Ndndn dnb_i dn vss vss nmos_slvt l=20n nfin=4
Ndnbdp dn_i dnb vdd vdd pmos_slvt l=20n nfin=4
Ndnbdn dn_i dnb vss vss nmos_slvt l=20n nfin=4

* steering switches
* 8 fins: 1.6 kohm (PMOS) and 1 kohm (NMOS) at ss and 125 C. A wider PMOS cut the source's drop
* but added charge at every edge (static phase 6.6 ps with 12 fins against 4.8 ps with 8, tt).
Nupon sp upb_i vctrl vdd pmos_slvt l=20n nfin=8
Nupoff sp up_i dump vdd pmos_slvt l=20n nfin=8
Ndnon vctrl dn_i sn vss nmos_slvt l=20n nfin=8
Ndnoff dump dnb_i sn vss nmos_slvt l=20n nfin=8

* amplifier tails
* SLVT tails at 0.25 uA/fin saturate in weak inversion, so the buffer and the balance amplifier
* still run with vctrl at 0.2 V, where their tails keep only 30 to 85 mV over the corners.
Ntr1 tr1 icp_ref vss vss nmos_lvt l=100n nfin=1
Ntr2 tr1 tr1 vdd vdd pmos_lvt l=100n nfin=2
Ntr3 tg tr1 vdd vdd pmos_lvt l=100n nfin=2
Ntr4 tg tg vss vss nmos_slvt l=40n nfin=4

* dump buffer: vbuf follows vctrl and can carry 32 uA either way, above the largest pump current
Nbt btail tg vss vss nmos_slvt l=40n nfin=128
* 64 fins a side: 0.25 uA/fin keeps the pair's Vgs near 0.15 V at vctrl = 0.2 V
Nb1 bd1 vctrl btail vss nmos_slvt l=20n nfin=64
Nb2 vbuf vbuf btail vss nmos_slvt l=20n nfin=64
Nbl1 bd1 bd1 vdd vdd pmos_slvt l=20n nfin=8
Nbl2 vbuf bd1 vdd vdd pmos_slvt l=20n nfin=8
Cbuf vbuf vss {1p*cscale}

* dump hold
* While either pair steers to vctrl the pass gates tie dump to vbuf, so the other branch's current
* comes from the buffer and dump stays put. While both are off only Rhold holds it.
Nhun dump up_i vbuf vss nmos_slvt l=20n nfin=4
Nhdn dump dn_i vbuf vss nmos_slvt l=20n nfin=4
Nhup dump upb_i vbuf vdd pmos_slvt l=20n nfin=4
Nhdp dump dnb_i vbuf vdd pmos_slvt l=20n nfin=4
Rhold dump vbuf {200k*rscale}

* sample of dump, closed only while both switch pairs are off
* Sensing during a pulse would turn any net current (an offset, a pull-in pulse) into mismatch.
Nsn1 dump upb_i ds1 vss nmos_slvt l=20n nfin=1
Nsn2 ds1 dnb_i dsh vss nmos_slvt l=20n nfin=1
Nsp1 dump up_i ds2 vdd pmos_slvt l=20n nfin=1
Nsp2 ds2 dn_i dsh vdd pmos_slvt l=20n nfin=1
Csh dsh vss {20f*cscale}
* keeps dsh defined with the sample open for a long time (a static test state)
Rsh dsh vctrl {10Meg*rscale}

* balance amplifier: vbp moves until dump, sampled while both pairs are off, sits at vctrl
* Rhold turns the source and sink difference into dump's offset from vbuf, 5 mV for 25 nA. The
* buffer's own offset then costs only its value over Rhold, while the amplifier's offset moves dump
* from vctrl and shares charge at every pulse, so the amplifier alone is repeated.
* Its load diode at 1 uA in 4 fins is the source's unit, so zero input gives the nominal current.
Nat atail tg vss vss nmos_slvt l=40n nfin=8
* four instances a device, so the threshold draws average
Na1_1 ad1 dsh atail vss nmos_slvt l=40n nfin=4
Na1_2 ad1 dsh atail vss nmos_slvt l=40n nfin=4
Na1_3 ad1 dsh atail vss nmos_slvt l=40n nfin=4
Na1_4 ad1 dsh atail vss nmos_slvt l=40n nfin=4
Na2_1 vbp vctrl atail vss nmos_slvt l=40n nfin=4
Na2_2 vbp vctrl atail vss nmos_slvt l=40n nfin=4
Na2_3 vbp vctrl atail vss nmos_slvt l=40n nfin=4
Na2_4 vbp vctrl atail vss nmos_slvt l=40n nfin=4
Nal1_1 ad1 ad1 vdd vdd pmos_slvt l=100n nfin=1
Nal1_2 ad1 ad1 vdd vdd pmos_slvt l=100n nfin=1
Nal1_3 ad1 ad1 vdd vdd pmos_slvt l=100n nfin=1
Nal1_4 ad1 ad1 vdd vdd pmos_slvt l=100n nfin=1
Nal2_1 vbp ad1 vdd vdd pmos_slvt l=100n nfin=1
Nal2_2 vbp ad1 vdd vdd pmos_slvt l=100n nfin=1
Nal2_3 vbp ad1 vdd vdd pmos_slvt l=100n nfin=1
Nal2_4 vbp ad1 vdd vdd pmos_slvt l=100n nfin=1
* dominant pole, and a quiet reference for the sources
Cbp vbp vdd {8p*cscale}

* iamp ends in its diode; the pump's amplifiers run from icp_ref, which tracks Icp
Namp iamp iamp vss vss nmos_lvt l=100n nfin=4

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
Cw_up_i up_i vss {0.15f*wire}
Cw_upb_i upb_i vss {0.15f*wire}
Cw_dn_i dn_i vss {0.15f*wire}
Cw_dnb_i dnb_i vss {0.15f*wire}
Cw_sn sn vss {0.15f*wire}
Cw_sp sp vss {0.15f*wire}
Cw_vbp vbp vss {0.15f*wire}
Cw_dump dump vss {0.15f*wire}
Cw_vbuf vbuf vss {0.15f*wire}
Cw_btail btail vss {0.15f*wire}
Cw_tr1 tr1 vss {0.15f*wire}
Cw_tg tg vss {0.15f*wire}
Cw_bd1 bd1 vss {0.15f*wire}
Cw_ds1 ds1 vss {0.15f*wire}
Cw_ds2 ds2 vss {0.15f*wire}
Cw_dsh dsh vss {0.15f*wire}
Cw_atail atail vss {0.15f*wire}
Cw_ad1 ad1 vss {0.15f*wire}
Cw_pre_lob pre_lob vss {0.15f*wire}
Cw_pre_midb pre_midb vss {0.15f*wire}
Cw_pre_hib pre_hib vss {0.15f*wire}
.ends cp
