* DFE current summer

.subckt rx_summer in_p in_n fb_p fb_n cal out_p out_n ih1 nbias vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Load
Rload_p vdd out_p {600*rscale} $ 0.5 V output common mode at mid code, tau near 4 ps with two slicers
Rload_n vdd out_n {600*rscale} $ matches Rload_p

* Main pair, drains crossed so that out_p follows in_p
Nin_p out_n gate_p tail vss nmos_lvt l=20n nfin=40 asej={40*ja} adej={40*ja} psej={40*jp} pdej={40*jp} $ 7 uA per fin, gm/Id near 12 keeps the tail above 0.1 V
Nin_n out_p gate_n tail vss nmos_lvt l=20n nfin=40 asej={40*ja} adej={40*ja} psej={40*jp} pdej={40*jp} $ matches Nin_p
Ntail tail nbias vss vss nmos_lvt l=20n nfin=72 asej={72*ja} adej={72*ja} psej={72*jp} pdej={72*jp} $ 0.58 mA with 0.14 V across it

* h1 tap, fb_p high pulls out_p down
Ntap_p out_p fb_p ih1 vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp} $ full swing gate, leaves 0.25 V for the DAC at the top code
Ntap_n out_n fb_n ih1 vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp} $ matches Ntap_p

* Cal control
Npcal_inv calb cal vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static control
Ncal_inv calb cal vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static control

* Input switches, open in calibration
* A shunt across the gates leaves two thirds of the data in place against the CTLE's output
* impedance, so the gates are cut from the CTLE instead and tied to its common mode. The
* switches delay the data by 3 to 5 ps over the corners, and the sampling clock must follow.
* An NMOS half would see only 0.2 V of gate drive at the 0.5 V common mode, so it is left out.
Nsw_p in_p cal gate_p vdd pmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ 3 ps with the pair's gates, no faster up to 32 fins because the channel loads the CTLE
Nsw_n in_n cal gate_n vdd pmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ matches Nsw_p

* Common-mode tie for calibration
Rmid_p in_p mid {100k*rscale} $ costs 0.3 % of the CTLE gain over both summers, the data cancels at mid
Rmid_n in_n mid {100k*rscale} $ matches Rmid_p
Ntie_p gate_p calb mid vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ carries no DC, only holds the gates at the CTLE common mode
Ntie_n gate_n calb mid vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches Ntie_p
Nshort gate_p calb gate_n vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ shorts what the open switches couple onto the gates

* Wire load
Cout_p out_p vss {cwire*cscale}
Cout_n out_n vss {cwire*cscale}
Ctail tail vss {cwire*cscale}
Ccalb calb vss {cwire*cscale}
Cgate_p gate_p vss {cwire*cscale}
Cgate_n gate_n vss {cwire*cscale}
Cmid mid vss {cwire*cscale}
.ends rx_summer
