* DFE current summer

.subckt rx_summer in_p in_n fb_p fb_n cal out_p out_n ih1 nbias vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Load
Rload_p vdd out_p {600*rscale} $ 0.5 V output common mode at mid code, tau near 4 ps with two slicers
Rload_n vdd out_n {600*rscale} $ matches Rload_p

* Main pair, drains crossed so that out_p follows in_p
Nin_p out_n in_p tail vss nmos_lvt l=20n nfin=40 asej={40*ja} adej={40*ja} psej={40*jp} pdej={40*jp} $ 7 uA per fin, gm/Id near 12 keeps the tail above 0.1 V
Nin_n out_p in_n tail vss nmos_lvt l=20n nfin=40 asej={40*ja} adej={40*ja} psej={40*jp} pdej={40*jp} $ matches Nin_p
Ntail tail nbias vss vss nmos_lvt l=20n nfin=72 asej={72*ja} adej={72*ja} psej={72*jp} pdej={72*jp} $ 0.58 mA with 0.14 V across it

* h1 tap, fb_p high pulls out_p down
Ntap_p out_p fb_p ih1 vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp} $ full swing gate, leaves 0.25 V for the DAC at the top code
Ntap_n out_n fb_n ih1 vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp} $ matches Ntap_p

* Calibration short across the main pair gates
Npcal_inv calb cal vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static control
Ncal_inv calb cal vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static control
Ncal in_p cal in_n vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ weak at a 0.5 V common mode, the PMOS does most
Npcal in_p calb in_n vdd pmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ well under 1 kohm against the CTLE output

* Wire load
Cout_p out_p vss {cwire*cscale}
Cout_n out_n vss {cwire*cscale}
Ctail tail vss {cwire*cscale}
Ccalb calb vss {cwire*cscale}
.ends rx_summer
