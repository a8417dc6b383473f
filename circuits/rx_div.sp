* Clock divider 6 GHz to 750 MHz

.subckt rx_div ck rst ck3 ck1p5 ck750 vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Divide by 2 to ck3, toggles on the rising edge of ck
Nd1_ckb_n d1_ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ four latch clock gates
Nd1_ckb_p d1_ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1_ckd_n d1_ckd d1_ckb vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb
Nd1_ckd_p d1_ckd d1_ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb
Nd1m_dp d1m_pi d1s_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack toggle path
Nd1m_ep d1m_x d1_ckd d1m_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd1m_en d1m_x d1_ckb d1m_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd1m_dn d1m_ni d1s_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd1m_qn d1m d1m_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ NOR pull-down
Nd1m_rn d1m rst vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ reset pull-down
Nd1m_qp d1m d1m_x d1m_pr vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd1m_rp d1m_pr rst vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd1m_fp d1m_pf d1m vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd1m_gp d1m_x d1_ckb d1m_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd1m_gn d1m_x d1_ckd d1m_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd1m_fn d1m_nf d1m vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd1s_dp d1s_pi d1m vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack toggle path
Nd1s_ep d1s_x d1_ckb d1s_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd1s_en d1s_x d1_ckd d1s_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd1s_dn d1s_ni d1m vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd1s_qn d1q d1s_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ NOR pull-down
Nd1s_rn d1q rst vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ reset pull-down
Nd1s_qp d1q d1s_x d1s_pr vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd1s_rp d1s_pr rst vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd1s_fp d1s_pf d1q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd1s_gp d1s_x d1_ckd d1s_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd1s_gn d1s_x d1_ckb d1s_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd1s_fn d1s_nf d1q vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd1_ob_n d1_ob d1q vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ output buffer
Nd1_ob_p d1_ob d1q vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1_o_n ck3 d1_ob vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ drives the demux clocks
Nd1_o_p ck3 d1_ob vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ equal rise and fall

* Divide by 2 to ck1p5, toggles on the falling edge of ck3
Nd2_ckb_n d2_ckb ck3 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ four latch clock gates
Nd2_ckb_p d2_ckb ck3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd2_ckd_n d2_ckd d2_ckb vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb
Nd2_ckd_p d2_ckd d2_ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb
Nd2m_dp d2m_pi d2s_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack toggle path
Nd2m_ep d2m_x d2_ckb d2m_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2m_en d2m_x d2_ckd d2m_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2m_dn d2m_ni d2s_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd2m_qn d2m d2m_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ NOR pull-down
Nd2m_rn d2m rst vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ reset pull-down
Nd2m_qp d2m d2m_x d2m_pr vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd2m_rp d2m_pr rst vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd2m_fp d2m_pf d2m vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd2m_gp d2m_x d2_ckd d2m_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd2m_gn d2m_x d2_ckb d2m_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd2m_fn d2m_nf d2m vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd2s_dp d2s_pi d2m vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack toggle path
Nd2s_ep d2s_x d2_ckd d2s_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2s_en d2s_x d2_ckb d2s_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2s_dn d2s_ni d2m vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd2s_qn d2q d2s_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ NOR pull-down
Nd2s_rn d2q rst vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ reset pull-down
Nd2s_qp d2q d2s_x d2s_pr vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd2s_rp d2s_pr rst vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd2s_fp d2s_pf d2q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd2s_gp d2s_x d2_ckb d2s_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd2s_gn d2s_x d2_ckd d2s_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd2s_fn d2s_nf d2q vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd2_ob_n d2_ob d2q vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ output buffer
Nd2_ob_p d2_ob d2q vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd2_o_n ck1p5 d2_ob vss vss nmos_lvt l=20n nfin=5 asej={5*ja} adej={5*ja} psej={5*jp} pdej={5*jp} $ drives the demux clocks
Nd2_o_p ck1p5 d2_ob vdd vdd pmos_lvt l=20n nfin=5 asej={5*ja} adej={5*ja} psej={5*jp} pdej={5*jp} $ equal rise and fall

* Divide by 2 to ck750, toggles on the falling edge of ck1p5
Nd3_ckb_n d3_ckb ck1p5 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ four latch clock gates
Nd3_ckb_p d3_ckb ck1p5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd3_ckd_n d3_ckd d3_ckb vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb
Nd3_ckd_p d3_ckd d3_ckb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches ckb
Nd3m_dp d3m_pi d3s_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack toggle path
Nd3m_ep d3m_x d3_ckb d3m_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3m_en d3m_x d3_ckd d3m_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3m_dn d3m_ni d3s_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd3m_qn d3m d3m_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ NOR pull-down
Nd3m_rn d3m rst vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ reset pull-down
Nd3m_qp d3m d3m_x d3m_pr vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd3m_rp d3m_pr rst vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd3m_fp d3m_pf d3m vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd3m_gp d3m_x d3_ckd d3m_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd3m_gn d3m_x d3_ckb d3m_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd3m_fn d3m_nf d3m vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd3s_dp d3s_pi d3m vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack toggle path
Nd3s_ep d3s_x d3_ckd d3s_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3s_en d3s_x d3_ckb d3s_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3s_dn d3s_ni d3m vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd3s_qn d3q d3s_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ NOR pull-down
Nd3s_rn d3q rst vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ reset pull-down
Nd3s_qp d3q d3s_x d3s_pr vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd3s_rp d3s_pr rst vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ NOR two-stack pull-up
Nd3s_fp d3s_pf d3q vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd3s_gp d3s_x d3_ckb d3s_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd3s_gn d3s_x d3_ckd d3s_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nd3s_fn d3s_nf d3q vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nd3_ob_n d3_ob d3q vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ output buffer
Nd3_ob_p d3_ob d3q vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd3_o_n ck750 d3_ob vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ drives the demux clocks
Nd3_o_p ck750 d3_ob vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ equal rise and fall

* Wire load
Cw_d1_ckb d1_ckb vss {cwire*cscale}
Cw_d1_ckd d1_ckd vss {cwire*cscale}
Cw_d1m_pr d1m_pr vss {cwire*cscale}
Cw_d1m_pi d1m_pi vss {cwire*cscale}
Cw_d1m_ni d1m_ni vss {cwire*cscale}
Cw_d1m_x d1m_x vss {cwire*cscale}
Cw_d1m d1m vss {cwire*cscale}
Cw_d1m_pf d1m_pf vss {cwire*cscale}
Cw_d1m_nf d1m_nf vss {cwire*cscale}
Cw_d1s_pr d1s_pr vss {cwire*cscale}
Cw_d1s_pi d1s_pi vss {cwire*cscale}
Cw_d1s_ni d1s_ni vss {cwire*cscale}
Cw_d1s_x d1s_x vss {cwire*cscale}
Cw_d1q d1q vss {cwire*cscale}
Cw_d1s_pf d1s_pf vss {cwire*cscale}
Cw_d1s_nf d1s_nf vss {cwire*cscale}
Cw_d1_ob d1_ob vss {cwire*cscale}
Cw_ck3 ck3 vss {cwire*cscale}
Cw_d2_ckb d2_ckb vss {cwire*cscale}
Cw_d2_ckd d2_ckd vss {cwire*cscale}
Cw_d2m_pr d2m_pr vss {cwire*cscale}
Cw_d2m_pi d2m_pi vss {cwire*cscale}
Cw_d2m_ni d2m_ni vss {cwire*cscale}
Cw_d2m_x d2m_x vss {cwire*cscale}
Cw_d2m d2m vss {cwire*cscale}
Cw_d2m_pf d2m_pf vss {cwire*cscale}
Cw_d2m_nf d2m_nf vss {cwire*cscale}
Cw_d2s_pr d2s_pr vss {cwire*cscale}
Cw_d2s_pi d2s_pi vss {cwire*cscale}
Cw_d2s_ni d2s_ni vss {cwire*cscale}
Cw_d2s_x d2s_x vss {cwire*cscale}
Cw_d2q d2q vss {cwire*cscale}
Cw_d2s_pf d2s_pf vss {cwire*cscale}
Cw_d2s_nf d2s_nf vss {cwire*cscale}
Cw_d2_ob d2_ob vss {cwire*cscale}
Cw_ck1p5 ck1p5 vss {cwire*cscale}
Cw_d3_ckb d3_ckb vss {cwire*cscale}
Cw_d3_ckd d3_ckd vss {cwire*cscale}
Cw_d3m_pr d3m_pr vss {cwire*cscale}
Cw_d3m_pi d3m_pi vss {cwire*cscale}
Cw_d3m_ni d3m_ni vss {cwire*cscale}
Cw_d3m_x d3m_x vss {cwire*cscale}
Cw_d3m d3m vss {cwire*cscale}
Cw_d3m_pf d3m_pf vss {cwire*cscale}
Cw_d3m_nf d3m_nf vss {cwire*cscale}
Cw_d3s_pr d3s_pr vss {cwire*cscale}
Cw_d3s_pi d3s_pi vss {cwire*cscale}
Cw_d3s_ni d3s_ni vss {cwire*cscale}
Cw_d3s_x d3s_x vss {cwire*cscale}
Cw_d3q d3q vss {cwire*cscale}
Cw_d3s_pf d3s_pf vss {cwire*cscale}
Cw_d3s_nf d3s_nf vss {cwire*cscale}
Cw_d3_ob d3_ob vss {cwire*cscale}
Cw_ck750 ck750 vss {cwire*cscale}
.ends rx_div
