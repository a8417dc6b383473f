* Clock divider 6 GHz to 750 MHz

.subckt rx_div ck rst ck3 ck1p5 ck750 vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Reset complement
Nrstb_n rstb rst vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ two reset gates
Nrstb_p rstb rst vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ equal rise and fall

* Divide by 2 to ck3, toggles on the rising edge of ck
Nd1_cb_n d1_cb ck vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two latch clock gates
Nd1_cb_p d1_cb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1m_dp d1m_pi d1_x1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ toggle path from ahead of the ck3 delay, open while ck is low
Nd1m_ep d1m ck d1m_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd1m_en d1m d1_cb d1m_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd1m_dn d1m_ni d1_x1 d1m_ri vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ three-stack, NMOS is strong enough
Nd1m_rn d1m_ri rstb vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ opens the pull-down in reset
Nd1m_rp d1m rstb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ sets the master high in reset
Nd1s_dp d1s_pi d1m vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ drives the ck3 delay chain
Nd1s_ep d1s d1_cb d1s_pi vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ clock device next to the storage node
Nd1s_en d1s ck d1s_ni vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ clock device next to the storage node
Nd1s_dn d1s_ni d1m vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ matches the pull-up stack
Nd1s_rn d1s rst vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clears the closed slave in reset

* ck3 delay, about 48 ps at ss_105c and 25 ps at ff_m40c, puts the first demux edges near the
* middle of their data window
Nd1_x1_n d1_x1 d1s vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ also the toggle feedback, ahead of the rest of the chain
Nd1_x1_p d1_x1 d1s vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1_x2_n d1_x2 d1_x1 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 2 fins, so that wire load sets under a fifth of the delay
Nd1_x2_p d1_x2 d1_x1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1_x3_n d1_x3 d1_x2 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 2 fins, so that wire load sets under a fifth of the delay
Nd1_x3_p d1_x3 d1_x2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1_x4_n d1_x4 d1_x3 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 2 fins, so that wire load sets under a fifth of the delay
Nd1_x4_p d1_x4 d1_x3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1_x5_n d1_x5 d1_x4 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 2 fins, so that wire load sets under a fifth of the delay
Nd1_x5_p d1_x5 d1_x4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd1_x6_n d1_x6 d1_x5 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the ck3 inverter
Nd1_x6_p d1_x6 d1_x5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall

* ck3 driver
Nd1_o_n ck3 d1_x6 vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ three demux cells and the next stage
Nd1_o_p ck3 d1_x6 vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ equal rise and fall

* Divide by 2 to ck1p5, toggles on the falling edge of ck3
Nd2_cb_n d2_cb ck3 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two latch clock gates
Nd2_cb_p d2_cb ck3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd2m_dp d2m_pi ck1p5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ toggle path, open while ck3 is high
Nd2m_ep d2m d2_cb d2m_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2m_en d2m ck3 d2m_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2m_dn d2m_ni ck1p5 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd2s_dp d2s_pi d2m vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the ck1p5 inverter
Nd2s_ep d2s ck3 d2s_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2s_en d2s d2_cb d2s_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd2s_dn d2s_ni d2m vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd2s_rn d2s rst vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clears the slave, closed while ck3 rests high
Nd2_o_n ck1p5 d2s vss vss nmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp} $ six demux cells and the next stage
Nd2_o_p ck1p5 d2s vdd vdd pmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp} $ equal rise and fall

* Divide by 2 to ck750, toggles on the falling edge of ck1p5
Nd3_cb_n d3_cb ck1p5 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two latch clock gates
Nd3_cb_p d3_cb ck1p5 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nd3m_dp d3m_pi ck750 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ toggle path, open while ck1p5 is high
Nd3m_ep d3m d3_cb d3m_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3m_en d3m ck1p5 d3m_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3m_dn d3m_ni ck750 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd3s_dp d3s_pi d3m vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the ck750 inverter
Nd3s_ep d3s ck1p5 d3s_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3s_en d3s d3_cb d3s_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nd3s_dn d3s_ni d3m vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nd3s_rn d3s rst vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clears the slave, closed while ck1p5 rests high
Nd3_o_n ck750 d3s vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ word clock of the logic
Nd3_o_p ck750 d3s vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ equal rise and fall

* Wire load
Cw_rstb rstb vss {cwire*cscale}
Cw_d1_cb d1_cb vss {cwire*cscale}
Cw_d1m_pi d1m_pi vss {cwire*cscale}
Cw_d1m_ni d1m_ni vss {cwire*cscale}
Cw_d1m_ri d1m_ri vss {cwire*cscale}
Cw_d1m d1m vss {cwire*cscale}
Cw_d1s_pi d1s_pi vss {cwire*cscale}
Cw_d1s_ni d1s_ni vss {cwire*cscale}
Cw_d1s d1s vss {cwire*cscale}
Cw_d1_x1 d1_x1 vss {cwire*cscale}
Cw_d1_x2 d1_x2 vss {cwire*cscale}
Cw_d1_x3 d1_x3 vss {cwire*cscale}
Cw_d1_x4 d1_x4 vss {cwire*cscale}
Cw_d1_x5 d1_x5 vss {cwire*cscale}
Cw_d1_x6 d1_x6 vss {cwire*cscale}
Cw_ck3 ck3 vss {cwire*cscale}
Cw_d2_cb d2_cb vss {cwire*cscale}
Cw_d2m_pi d2m_pi vss {cwire*cscale}
Cw_d2m_ni d2m_ni vss {cwire*cscale}
Cw_d2m d2m vss {cwire*cscale}
Cw_d2s_pi d2s_pi vss {cwire*cscale}
Cw_d2s_ni d2s_ni vss {cwire*cscale}
Cw_d2s d2s vss {cwire*cscale}
Cw_ck1p5 ck1p5 vss {cwire*cscale}
Cw_d3_cb d3_cb vss {cwire*cscale}
Cw_d3m_pi d3m_pi vss {cwire*cscale}
Cw_d3m_ni d3m_ni vss {cwire*cscale}
Cw_d3m d3m vss {cwire*cscale}
Cw_d3s_pi d3s_pi vss {cwire*cscale}
Cw_d3s_ni d3s_ni vss {cwire*cscale}
Cw_d3s d3s vss {cwire*cscale}
Cw_ck750 ck750 vss {cwire*cscale}
.ends rx_div
