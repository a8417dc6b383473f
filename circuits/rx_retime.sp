* Retiming flip-flop

.subckt rx_retime d ck q vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Clock delay, about 32 ps at ss_105c and 17 ps at ff_m40c, puts the capture edge near the
* middle of the slicers' data window
Nckd1_n ckd1 ck vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ light load on cko
Nckd1_p ckd1 ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nckd2_n ckd2 ckd1 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 2 fins, so that wire load sets under a fifth of the delay
Nckd2_p ckd2 ckd1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nckd3_n ckd3 ckd2 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 2 fins, so that wire load sets under a fifth of the delay
Nckd3_p ckd3 ckd2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nckd_n ckd ckd3 vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ three latch clock gates and the complement
Nckd_p ckd ckd3 vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ equal rise and fall

* Local clock complement
Nckb_n ckb ckd vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ three latch and keeper clock gates
Nckb_p ckb ckd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall

* Master, open while ckd is low
Nm_dp m_pi d vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ two in series into the slave gates, 4 fins for the late error decision at ss_105c
Nm_ep m ckd m_pi vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ clock device next to the storage node, matches Nm_dp
Nm_en m ckb m_ni vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ clock device next to the storage node, matches Nm_dn
Nm_dn m_ni d vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ matches the pull-up stack
Nmi_n mi m vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper feedback only
Nmi_p mi m vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ equal rise and fall
Nm_fp m_pf mi vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ holds a high m while ckd is high
Nm_gp m ckb m_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock, off while open
Nm_gn m ckd m_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock, off while open
Nm_fn m_nf mi vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ holds a low m while ckd is high

* Slave, open while ckd is high
Ns_dp s_pi m vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ drives three demux inputs and wire
Ns_ep q ckb s_pi vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ clock device next to the storage node
Ns_en q ckd s_ni vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ clock device next to the storage node
Ns_dn s_ni m vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ matches the pull-up stack

* Wire load
Cw_ckd1 ckd1 vss {cwire*cscale}
Cw_ckd2 ckd2 vss {cwire*cscale}
Cw_ckd3 ckd3 vss {cwire*cscale}
Cw_ckd ckd vss {cwire*cscale}
Cw_ckb ckb vss {cwire*cscale}
Cw_m_pi m_pi vss {cwire*cscale}
Cw_m_ni m_ni vss {cwire*cscale}
Cw_m m vss {cwire*cscale}
Cw_mi mi vss {cwire*cscale}
Cw_m_pf m_pf vss {cwire*cscale}
Cw_m_nf m_nf vss {cwire*cscale}
Cw_s_pi s_pi vss {cwire*cscale}
Cw_s_ni s_ni vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
.ends rx_retime
