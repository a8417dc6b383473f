* Demultiplexer 1:2

.subckt rx_dmx2 d ck q0 q1 vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Local clock pair
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ ten latch clock gates
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ equal rise and fall
Nckd_n ckd ckb vss vss nmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ matches ckb
Nckd_p ckd ckb vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ matches ckb

* Later bit, taken on the rising edge
Na1_dp a1_pi d vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack, settles in a quarter period at ss
Na1_ep a1_x ckd a1_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Na1_en a1_x ckb a1_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Na1_dn a1_ni d vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Na1_qn a1 a1_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ next latch and wire
Na1_qp a1 a1_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Na1_fp a1_pf a1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Na1_gp a1_x ckb a1_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Na1_gn a1_x ckd a1_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Na1_fn a1_nf a1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Na2_dp a2_pi a1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack, settles in a quarter period at ss
Na2_ep a2_x ckb a2_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Na2_en a2_x ckd a2_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Na2_dn a2_ni a1 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Na2_qn q1 a2_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the next stage
Na2_qp q1 a2_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Na2_fp a2_pf q1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Na2_gp a2_x ckd a2_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Na2_gn a2_x ckb a2_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Na2_fn a2_nf q1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open

* Earlier bit, taken on the falling edge and held to the rising edge
Nb1_dp b1_pi d vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack, settles in a quarter period at ss
Nb1_ep b1_x ckb b1_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb1_en b1_x ckd b1_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb1_dn b1_ni d vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nb1_qn b1 b1_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ next latch and wire
Nb1_qp b1 b1_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nb1_fp b1_pf b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nb1_gp b1_x ckd b1_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nb1_gn b1_x ckb b1_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nb1_fn b1_nf b1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nb2_dp b2_pi b1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack, settles in a quarter period at ss
Nb2_ep b2_x ckd b2_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb2_en b2_x ckb b2_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb2_dn b2_ni b1 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nb2_qn b2 b2_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ next latch and wire
Nb2_qp b2 b2_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nb2_fp b2_pf b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nb2_gp b2_x ckb b2_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nb2_gn b2_x ckd b2_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nb2_fn b2_nf b2 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nb3_dp b3_pi b2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ two-stack, settles in a quarter period at ss
Nb3_ep b3_x ckb b3_pi vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb3_en b3_x ckd b3_ni vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ clock device next to the storage node
Nb3_dn b3_ni b2 vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches the pull-up stack
Nb3_qn q0 b3_x vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ drives the next stage
Nb3_qp q0 b3_x vdd vdd pmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ equal rise and fall
Nb3_fp b3_pf q0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open
Nb3_gp b3_x ckd b3_pf vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nb3_gn b3_x ckb b3_nf vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper clock
Nb3_fn b3_nf q0 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ keeper, one fin, off while open

* Wire load
Cw_ckb ckb vss {cwire*cscale}
Cw_ckd ckd vss {cwire*cscale}
Cw_a1_pi a1_pi vss {cwire*cscale}
Cw_a1_ni a1_ni vss {cwire*cscale}
Cw_a1_x a1_x vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a1_pf a1_pf vss {cwire*cscale}
Cw_a1_nf a1_nf vss {cwire*cscale}
Cw_a2_pi a2_pi vss {cwire*cscale}
Cw_a2_ni a2_ni vss {cwire*cscale}
Cw_a2_x a2_x vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_a2_pf a2_pf vss {cwire*cscale}
Cw_a2_nf a2_nf vss {cwire*cscale}
Cw_b1_pi b1_pi vss {cwire*cscale}
Cw_b1_ni b1_ni vss {cwire*cscale}
Cw_b1_x b1_x vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
Cw_b1_pf b1_pf vss {cwire*cscale}
Cw_b1_nf b1_nf vss {cwire*cscale}
Cw_b2_pi b2_pi vss {cwire*cscale}
Cw_b2_ni b2_ni vss {cwire*cscale}
Cw_b2_x b2_x vss {cwire*cscale}
Cw_b2 b2 vss {cwire*cscale}
Cw_b2_pf b2_pf vss {cwire*cscale}
Cw_b2_nf b2_nf vss {cwire*cscale}
Cw_b3_pi b3_pi vss {cwire*cscale}
Cw_b3_ni b3_ni vss {cwire*cscale}
Cw_b3_x b3_x vss {cwire*cscale}
Cw_q0 q0 vss {cwire*cscale}
Cw_b3_pf b3_pf vss {cwire*cscale}
Cw_b3_nf b3_nf vss {cwire*cscale}
.ends rx_dmx2
