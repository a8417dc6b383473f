* Demultiplexer 1:2

.subckt rx_dmx2 d ck q0 q1 vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Local clock and data complement
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ seven latch and keeper clock gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Ndn_n dn d vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ extra inversion of the three-latch path
Ndn_p dn d vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ equal rise and fall

* Later bit, taken on the rising edge
Na1_dp a1_pi d vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ dynamic latch, open while ck is low
Na1_ep a1 ck a1_pi vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clock device next to the storage node
Na1_en a1 ckb a1_ni vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clock device next to the storage node
Na1_dn a1_ni d vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches the pull-up stack
Na1i_n a1i a1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper feedback only
Na1i_p a1i a1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ equal rise and fall
Na1_fp a1_pf a1i vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ holds a high a1 while ck is high
Na1_gp a1 ckb a1_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock, off while open
Na1_gn a1 ck a1_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock, off while open
Na1_fn a1_nf a1i vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ holds a low a1 while ck is high
Na2_dp a2_pi a1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the next stage, open while ck is high
Na2_ep q1 ckb a2_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Na2_en q1 ck a2_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Na2_dn a2_ni a1 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack

* Earlier bit, taken on the falling edge and held to the rising edge
Nb1_dp b1_pi dn vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ dynamic latch, open while ck is high
Nb1_ep b1 ckb b1_pi vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clock device next to the storage node
Nb1_en b1 ck b1_ni vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clock device next to the storage node
Nb1_dn b1_ni dn vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches the pull-up stack
Nb2_dp b2_pi b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ dynamic latch, open while ck is low
Nb2_ep b2 ck b2_pi vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clock device next to the storage node
Nb2_en b2 ckb b2_ni vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ clock device next to the storage node
Nb2_dn b2_ni b1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches the pull-up stack
Nb2i_n b2i b2 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper feedback only
Nb2i_p b2i b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ equal rise and fall
Nb2_fp b2_pf b2i vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ holds a high b2 while ck is high
Nb2_gp b2 ckb b2_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock, off while open
Nb2_gn b2 ck b2_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock, off while open
Nb2_fn b2_nf b2i vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ holds a low b2 while ck is high
Nb3_dp b3_pi b2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the next stage, open while ck is high
Nb3_ep q0 ckb b3_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb3_en q0 ck b3_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb3_dn b3_ni b2 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack

* Wire load
Cw_ckb ckb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_a1_pi a1_pi vss {cwire*cscale}
Cw_a1_ni a1_ni vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a1i a1i vss {cwire*cscale}
Cw_a1_pf a1_pf vss {cwire*cscale}
Cw_a1_nf a1_nf vss {cwire*cscale}
Cw_a2_pi a2_pi vss {cwire*cscale}
Cw_a2_ni a2_ni vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_b1_pi b1_pi vss {cwire*cscale}
Cw_b1_ni b1_ni vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
Cw_b2_pi b2_pi vss {cwire*cscale}
Cw_b2_ni b2_ni vss {cwire*cscale}
Cw_b2 b2 vss {cwire*cscale}
Cw_b2i b2i vss {cwire*cscale}
Cw_b2_pf b2_pf vss {cwire*cscale}
Cw_b2_nf b2_nf vss {cwire*cscale}
Cw_b3_pi b3_pi vss {cwire*cscale}
Cw_b3_ni b3_ni vss {cwire*cscale}
Cw_q0 q0 vss {cwire*cscale}
.ends rx_dmx2
