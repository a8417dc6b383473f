* Retiming flip-flop

.subckt rx_retime d ck q vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Local clock pair
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ one fin per latch clock gate
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nckd_n ckd ckb vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb
Nckd_p ckd ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb

* Master, open while ck is low
Nm_dp m_pi d vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack, full swing in 20 ps
Nm_ep m_x ckd m_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nm_en m_x ckb m_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nm_dn m_ni d vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nm_qn m m_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the slave input
Nm_qp m m_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nm_fp m_pf m vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nm_gp m_x ckb m_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nm_gn m_x ckd m_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nm_fn m_nf m vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open

* Slave, open while ck is high
Ns_dp s_pi m vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack, sets clock-to-q
Ns_ep s_x ckb s_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Ns_en s_x ckd s_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Ns_dn s_ni m vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Ns_qn q s_x vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ drives the demux input and wire
Ns_qp q s_x vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ equal rise and fall
Ns_fp s_pf q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Ns_gp s_x ckd s_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Ns_gn s_x ckb s_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Ns_fn s_nf q vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open

* Wire load
Cw_ckb ckb vss {cwire*cscale}
Cw_ckd ckd vss {cwire*cscale}
Cw_m_pi m_pi vss {cwire*cscale}
Cw_m_ni m_ni vss {cwire*cscale}
Cw_m_x m_x vss {cwire*cscale}
Cw_m m vss {cwire*cscale}
Cw_m_pf m_pf vss {cwire*cscale}
Cw_m_nf m_nf vss {cwire*cscale}
Cw_s_pi s_pi vss {cwire*cscale}
Cw_s_ni s_ni vss {cwire*cscale}
Cw_s_x s_x vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_s_pf s_pf vss {cwire*cscale}
Cw_s_nf s_nf vss {cwire*cscale}
.ends rx_retime
