* bias: beta multiplier, VDD/R references and buffered preset taps

* tap buffer, PMOS input pair and class-AB output
.subckt bias_buf in out pg enb vdd vss
* 4 fins at the beta mirror density: 2.5 uA tail
Ntail tail pg vdd vdd pmos_lvt l=100n nfin=4
* 4 fins at 0.3 uA/fin (gmid table, 0.25 uA/fin: gm/ID 28, Vsg 0.17 V): the low Vsg keeps vhi (0.47 V at ff) in range
Nin1 d1 out tail vdd pmos_slvt l=40n nfin=4
Nin2 x in tail vdd pmos_slvt l=40n nfin=4
* SLVT mirror: its low Vgs keeps the pair saturated at vlo (0.24 V at ss, 125 C)
* and it runs at the density of the output device below, so the offset stays under 1 mV
Nld1 d1 d1 vss vss nmos_slvt l=100n nfin=2
Nld2 x d1 vss vss nmos_slvt l=100n nfin=2
* 40 fins at 0.6 uA/fin: gm about 0.5 mS sets 50 ohm of output resistance at tt
Nsink out x vss vss nmos_slvt l=100n nfin=40
* 40 fins at the beta density: 25 uA quiescent
Nsource out y vdd vdd pmos_lvt l=100n nfin=40

* The source gate sits on the bias through a large resistor and follows x through Cboost,
* so a large step drives both output devices and the 72 pF preset of the whole filter slews.
Rgate pg y {2Meg*rscale}
Cboost x y {0.5p*cscale}

* Miller compensation with a series resistor
Cmiller out xc {1p*cscale}
Rzero xc x {100k*rscale}

* off
Noff x enb vss vss nmos_lvt l=20n nfin=1

Cw_tail tail vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_xc xc vss {0.15f*wire}
.ends bias_buf

* low tap buffer: an LVT pair lifts the tail, so the pair stays saturated at 0.24 V and 125 C
.subckt bias_buflo in out pg enb vdd vss
* 4 fins at the beta mirror density: 2.5 uA tail
Ntail tail pg vdd vdd pmos_lvt l=100n nfin=4
* gmid table, 0.25 uA/fin: gm/ID 28, Vsg 0.24 V
Nin1 d1 out tail vdd pmos_lvt l=40n nfin=4
Nin2 x in tail vdd pmos_lvt l=40n nfin=4
* SLVT mirror: its low Vgs keeps the pair saturated at vlo (0.24 V at ss, 125 C)
* and it runs at the density of the output device below, so the offset stays under 1 mV
Nld1 d1 d1 vss vss nmos_slvt l=100n nfin=2
Nld2 x d1 vss vss nmos_slvt l=100n nfin=2
* 40 fins at 0.6 uA/fin: gm about 0.5 mS sets 50 ohm of output resistance at tt
Nsink out x vss vss nmos_slvt l=100n nfin=40
* 40 fins at the beta density: 25 uA quiescent
Nsource out y vdd vdd pmos_lvt l=100n nfin=40

* The source gate sits on the bias through a large resistor and follows x through Cboost,
* so a large step drives both output devices and the 72 pF preset of the whole filter slews.
Rgate pg y {2Meg*rscale}
Cboost x y {0.5p*cscale}

* Miller compensation with a series resistor
Cmiller out xc {1p*cscale}
Rzero xc x {100k*rscale}

* off
Noff x enb vss vss nmos_lvt l=20n nfin=1

Cw_tail tail vss {0.15f*wire}
Cw_d1 d1 vss {0.15f*wire}
Cw_x x vss {0.15f*wire}
Cw_y y vss {0.15f*wire}
Cw_xc xc vss {0.15f*wire}
.ends bias_buflo

.subckt bias en icp_ref iamp iosc vlo vmid vhi vdd vss

* enable inverter
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=4
Nenbn enb en vss vss nmos_lvt l=20n nfin=4

* beta multiplier, 2.4 uA a branch
* 4 fins at 0.65 uA/fin: every mirror of pg stays saturated with 0.21 V across it
Nbp1 pg pg vdd vdd pmos_lvt l=100n nfin=4
Nbp2 ng pg vdd vdd pmos_lvt l=100n nfin=4
* 1 to 8 fins: about 0.1 V across Rbeta
Nbn1 ng ng vss vss nmos_lvt l=100n nfin=1
Nbn2 pg ng rs vss nmos_lvt l=100n nfin=8
Rbeta rs vss {43k*rscale}
* decoupling: quiet bias lines, and a start-up that the simulator can follow
Cpg pg vdd {0.2p*cscale}
Cng ng vss {0.1p*cscale}

* beta start-up
* Rstart pulls su high while ng is low, and Nkick then pulls pg down until the core
* carries current. Rstart keeps 1.4 uA flowing through Nsense afterwards.
Nsup ra enb vdd vdd pmos_lvt l=20n nfin=1
Rstart ra su {500k*rscale}
Nsense su ng vss vss nmos_lvt l=40n nfin=4
Nsuoff su enb vss vss nmos_lvt l=20n nfin=1
Nkick pg su vss vss nmos_rvt l=40n nfin=1

* beta off
Npgoff pg en vdd vdd pmos_lvt l=20n nfin=1
Nngoff ng enb vss vss nmos_lvt l=20n nfin=1

* amplifier bias out, 2 times the branch
Niamp iamp pg vdd vdd pmos_lvt l=100n nfin=8

* supply ladder, 14 equal steps: vref 4/14, vlo 5/14, vmid 7/14, vhi 9/14 of VDD
* 8 fins: 0.2 kohm in series with 350 kohm moves the ratios by 0.06 %
Nladen l0 en vss vss nmos_lvt l=20n nfin=8
Rl1 l1 l0 {25k*rscale}
Rl2 l2 l1 {25k*rscale}
Rl3 l3 l2 {25k*rscale}
Rl4 vref l3 {25k*rscale}
Rl5 vlor vref {25k*rscale}
Rl6 l6 vlor {25k*rscale}
Rl7 vmidr l6 {25k*rscale}
Rl8 l8 vmidr {25k*rscale}
Rl9 vhir l8 {25k*rscale}
Rl10 l10 vhir {25k*rscale}
Rl11 l11 l10 {25k*rscale}
Rl12 l12 l11 {25k*rscale}
Rl13 l13 l12 {25k*rscale}
Rl14 vdd l13 {25k*rscale}

* VDD/R core: vref forced across Rref, so icp_ref = (2/7) VDD / (20 kohm rscale)
* amplifier: LVT PMOS pair for the 0.2 V input level, whose Vsg (0.27 V at 0.6 uA/fin, gmid table)
* lifts the output swing above the follower's gate
Nrtail rtail pg vdd vdd pmos_lvt l=100n nfin=4
Nrin1 rd1 vref rtail vdd pmos_lvt l=40n nfin=2
Nrin2 rg vr rtail vdd pmos_lvt l=40n nfin=2
* 1 fin each: the diode then sits near the follower's gate, which cuts the systematic offset
Nrld1 rd1 rd1 vss vss nmos_lvt l=100n nfin=1
Nrld2 rg rd1 vss vss nmos_lvt l=100n nfin=1
* dominant pole on the follower gate
Crg rg vss {0.5p*cscale}
* follower, 32 fins at 0.3 uA/fin (gmid table, 0.25 uA/fin: Vgs 0.15 V): its gate stays inside the
* amplifier's swing at ss
Nfol pref rg vr vss nmos_slvt l=20n nfin=32
Rref vr vss {20k*rscale}
* 20 fins at 0.5 uA/fin: a low Vsg leaves the follower its Vds at ss, and the outputs stay
* saturated with only 0.21 V across them
Nrefp pref pref vdd vdd pmos_lvt l=100n nfin=20

* core off
Nrefoff pref en vdd vdd pmos_lvt l=20n nfin=1
Nrgoff rg enb vss vss nmos_lvt l=20n nfin=1

* reference outputs, same device as the diode
Nicp icp_ref pref vdd vdd pmos_lvt l=100n nfin=20
Nosc1 iosc pref vdd vdd pmos_lvt l=100n nfin=20
Nosc2 iosc pref vdd vdd pmos_lvt l=100n nfin=20

* preset taps
Xbuflo vlor vlo pg enb vdd vss bias_buflo
Xbufmid vmidr vmid pg enb vdd vss bias_buf
Xbufhi vhir vhi pg enb vdd vss bias_buf

Cw_enb enb vss {0.15f*wire}
Cw_pg pg vss {0.15f*wire}
Cw_ng ng vss {0.15f*wire}
Cw_rs rs vss {0.15f*wire}
Cw_ra ra vss {0.15f*wire}
Cw_su su vss {0.15f*wire}
Cw_l0 l0 vss {0.15f*wire}
Cw_l1 l1 vss {0.15f*wire}
Cw_l2 l2 vss {0.15f*wire}
Cw_l3 l3 vss {0.15f*wire}
Cw_vref vref vss {0.15f*wire}
Cw_vlor vlor vss {0.15f*wire}
Cw_l6 l6 vss {0.15f*wire}
Cw_vmidr vmidr vss {0.15f*wire}
Cw_l8 l8 vss {0.15f*wire}
Cw_vhir vhir vss {0.15f*wire}
Cw_l10 l10 vss {0.15f*wire}
Cw_l11 l11 vss {0.15f*wire}
Cw_l12 l12 vss {0.15f*wire}
Cw_l13 l13 vss {0.15f*wire}
Cw_rtail rtail vss {0.15f*wire}
Cw_rd1 rd1 vss {0.15f*wire}
Cw_rg rg vss {0.15f*wire}
Cw_vr vr vss {0.15f*wire}
Cw_pref pref vss {0.15f*wire}
.ends bias
