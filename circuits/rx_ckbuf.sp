* Clock buffer

.subckt rx_ckbuf ck_p ck_n cke cko ckdiv vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Input inverters
Nine_n ckpb ck_p vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ light load on the 50 ohm source
Nine_p ckpb ck_p vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ equal rise and fall
Nino_n cknb ck_n vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ matches ine
Nino_p cknb ck_n vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ matches ine

* Slicer and divider drivers
Ncke_n cke ckpb vss vss nmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} $ two slicers, about 4 fF
Ncke_p cke ckpb vdd vdd pmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} $ equal rise and fall
Nckdiv_n ckdiv ckpb vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ divider clock pair
Nckdiv_p ckdiv ckpb vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ equal rise and fall
Ncko_n cko cknb vss vss nmos_lvt l=20n nfin=9 asej={9*ja} adej={9*ja} psej={9*jp} pdej={9*jp} $ one slicer and two flip-flops
Ncko_p cko cknb vdd vdd pmos_lvt l=20n nfin=9 asej={9*ja} adej={9*ja} psej={9*jp} pdej={9*jp} $ equal rise and fall

* Wire load
Cw_ckpb ckpb vss {cwire*cscale}
Cw_cknb cknb vss {cwire*cscale}
Cw_cke cke vss {cwire*cscale}
Cw_ckdiv ckdiv vss {cwire*cscale}
Cw_cko cko vss {cwire*cscale}
.ends rx_ckbuf
