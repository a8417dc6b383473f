* StrongARM slicer with threshold pair and SR latch

.subckt rx_slicer in_p in_n th_p th_n clk q_p q_n vdd vss threshold_fingers=1 reset_fingers=1
.param ja=1.2e-15 jp=1.4e-7

* Clocked tail
Ntail tail clk vss vss nmos_lvt l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp} $ short common-mode phase at ss, 15 ps clock edge

* Input pair, drains dn and dp fall first for in_p and in_n high
Nin_p dn in_p tail vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp} $ 8.5 mV pair sigma from 27 mV/sqrt(fin)
Nin_n dp in_n tail vss nmos_lvt l=20n nfin=20 asej={20*ja} adej={20*ja} psej={20*jp} pdej={20*jp} $ matches Nin_p

* Threshold pair, crossed so that th_p above th_n raises the threshold
Nth_p dp th_p tail vss nmos_lvt l=20n nfin=10 nf={threshold_fingers} asej={10*threshold_fingers*ja} adej={10*threshold_fingers*ja} psej={10*threshold_fingers*jp} pdej={10*threshold_fingers*jp} $ one finger gives half the input gm, DAC swing twice the threshold
Nth_n dn th_n tail vss nmos_lvt l=20n nfin=10 nf={threshold_fingers} asej={10*threshold_fingers*ja} adej={10*threshold_fingers*ja} psej={10*threshold_fingers*jp} pdej={10*threshold_fingers*jp} $ matches Nth_p

* Cross-coupled latch
Nlat_n outn outp dn vss nmos_lvt l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp} $ regeneration gm
Nlat_p outp outn dp vss nmos_lvt l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp} $ matches Nlat_n
Nplat_n outn outp vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ regeneration, holds the high side
Nplat_p outp outn vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ matches Nplat_n

* Reset while clk is low
Nprst_on outn clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ settles the outputs within the low half at ss
Nprst_op outp clk vdd vdd pmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ matches Nprst_on
Nprst_dn dn clk vdd vdd pmos_lvt l=20n nfin=2 nf={reset_fingers} asej={2*reset_fingers*ja} adej={2*reset_fingers*ja} psej={2*reset_fingers*jp} pdej={2*reset_fingers*jp} $ one finger keeps memory under 0.5 mV at ss_m40c, 1 fin left 20 mV on dn
Nprst_dp dp clk vdd vdd pmos_lvt l=20n nfin=2 nf={reset_fingers} asej={2*reset_fingers*ja} adej={2*reset_fingers*ja} psej={2*reset_fingers*jp} pdej={2*reset_fingers*jp} $ matches Nprst_dn
Npshort dn clk dp vdd pmos_lvt l=20n nfin=2 nf={reset_fingers} asej={2*reset_fingers*ja} adej={2*reset_fingers*ja} psej={2*reset_fingers*jp} pdej={2*reset_fingers*jp} $ equalises dn and dp where the reset devices run out of overdrive

* Output drivers, each q pulled up by its own side and down through the other
Ninv_n rn outn vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ light, same load on outn in either state
Npinv_n rn outn vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ skewed for a fast rise of rn
Ninv_p rp outp vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches Ninv_n
Npinv_p rp outp vdd vdd pmos_lvt l=20n nfin=3 asej={3*ja} adej={3*ja} psej={3*jp} pdej={3*jp} $ matches Npinv_n
Npup_p q_p outn vdd vdd pmos_lvt l=20n nfin=5 asej={5*ja} adej={5*ja} psej={5*jp} pdej={5*jp} $ drives two tap gates and a flip-flop input
Npup_n q_n outp vdd vdd pmos_lvt l=20n nfin=5 asej={5*ja} adej={5*ja} psej={5*jp} pdej={5*jp} $ matches Npup_p
Npdn_p q_p rp vss vss nmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp} $ falls with the other side's rise
Npdn_n q_n rn vss vss nmos_lvt l=20n nfin=6 asej={6*ja} adej={6*ja} psej={6*jp} pdej={6*jp} $ matches Npdn_p

* Keeper holds the decision through reset
Nkeep_p q_p q_n vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ weak, overdriven by the drivers
Npkeep_p q_p q_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ weak, overdriven by the drivers
Nkeep_n q_n q_p vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches Nkeep_p
Npkeep_n q_n q_p vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches Npkeep_p

* Wire load
Ctail tail vss {cwire*cscale}
Cdn dn vss {cwire*cscale}
Cdp dp vss {cwire*cscale}
Coutn outn vss {cwire*cscale}
Coutp outp vss {cwire*cscale}
Crn rn vss {cwire*cscale}
Crp rp vss {cwire*cscale}
Cq_p q_p vss {cwire*cscale}
Cq_n q_n vss {cwire*cscale}
.ends rx_slicer
