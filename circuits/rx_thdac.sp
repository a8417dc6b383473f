* Threshold DAC, two R-2R ladders, offset binary

.subckt rx_thdac code6 code5 code4 code3 code2 code1 code0 th_p th_n nbias vdd vss pull_up=68.9k pull_down=355k ladder=1 switches=1 hold=50f
.param ja=1.2e-15 jp=1.4e-7

* nbias is left unconnected, because the ladders need no current reference.
* ladder scales the ladder resistors, switches sets the inverters' fingers so that their drop
* stays the same share of a leg, and hold sets the output capacitors.

* Code inverters, each output drives one leg of the th_n ladder
Ninv6 code6_b code6 vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ drop near 0.5 % of a 2R leg, step error under 0.2 LSB
Npinv6 code6_b code6 vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Ninv6
Ninv5 code5_b code5 vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ drop near 0.5 % of a 2R leg, step error under 0.2 LSB
Npinv5 code5_b code5 vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Ninv5
Ninv4 code4_b code4 vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ drop near 0.5 % of a 2R leg, step error under 0.2 LSB
Npinv4 code4_b code4 vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Ninv4
Ninv3 code3_b code3 vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ drop near 0.5 % of a 2R leg, step error under 0.2 LSB
Npinv3 code3_b code3 vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Ninv3
Ninv2 code2_b code2 vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ drop near 0.5 % of a 2R leg, step error under 0.2 LSB
Npinv2 code2_b code2 vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Ninv2
Ninv1 code1_b code1 vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ drop near 0.5 % of a 2R leg, step error under 0.2 LSB
Npinv1 code1_b code1 vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Ninv1
Ninv0 code0_b code0 vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ drop near 0.5 % of a 2R leg, step error under 0.2 LSB
Npinv0 code0_b code0 vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Ninv0

* Second inverters, each output drives one leg of the th_p ladder
Nbuf6 code6_d code6_b vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ same drop as Ninv6
Npbuf6 code6_d code6_b vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Nbuf6
Nbuf5 code5_d code5_b vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ same drop as Ninv5
Npbuf5 code5_d code5_b vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Nbuf5
Nbuf4 code4_d code4_b vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ same drop as Ninv4
Npbuf4 code4_d code4_b vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Nbuf4
Nbuf3 code3_d code3_b vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ same drop as Ninv3
Npbuf3 code3_d code3_b vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Nbuf3
Nbuf2 code2_d code2_b vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ same drop as Ninv2
Npbuf2 code2_d code2_b vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Nbuf2
Nbuf1 code1_d code1_b vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ same drop as Ninv1
Npbuf1 code1_d code1_b vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Nbuf1
Nbuf0 code0_d code0_b vss vss nmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ same drop as Ninv0
Npbuf0 code0_d code0_b vdd vdd pmos_lvt l=20n nfin=8 nf={switches} asej={8*switches*ja} adej={8*switches*ja} psej={8*switches*jp} pdej={8*switches*jp} $ matches Nbuf0

* Ladder on th_p, rises with the code
Rend_p ladp0 vss {200k*ladder*rscale} $ termination, binary weights
Rleg0_p code0_d ladp0 {200k*ladder*rscale} $ 2R, bit 0
Rser0_p ladp0 ladp1 {100k*ladder*rscale} $ R
Rleg1_p code1_d ladp1 {200k*ladder*rscale} $ 2R, bit 1
Rser1_p ladp1 ladp2 {100k*ladder*rscale} $ R
Rleg2_p code2_d ladp2 {200k*ladder*rscale} $ 2R, bit 2
Rser2_p ladp2 ladp3 {100k*ladder*rscale} $ R
Rleg3_p code3_d ladp3 {200k*ladder*rscale} $ 2R, bit 3
Rser3_p ladp3 ladp4 {100k*ladder*rscale} $ R
Rleg4_p code4_d ladp4 {200k*ladder*rscale} $ 2R, bit 4
Rser4_p ladp4 ladp5 {100k*ladder*rscale} $ R
Rleg5_p code5_d ladp5 {200k*ladder*rscale} $ 2R, bit 5
Rser5_p ladp5 th_p {100k*ladder*rscale} $ R
Rleg6_p code6_d th_p {200k*ladder*rscale} $ 2R, bit 6
Rup_p vdd th_p {pull_up*rscale} $ 68.9k puts th_p at 0.71 vdd at mid code, near the summer output
Rdn_p th_p vss {pull_down*rscale} $ 355k with Rup_p, ladder gain 0.366, 4 mV of th_p - th_n a code

* Ladder on th_n, falls with the code
Rend_n ladn0 vdd {200k*ladder*rscale} $ termination, to vdd, so that code 64 gives th_p = th_n
Rleg0_n code0_b ladn0 {200k*ladder*rscale} $ 2R, bit 0
Rser0_n ladn0 ladn1 {100k*ladder*rscale} $ R
Rleg1_n code1_b ladn1 {200k*ladder*rscale} $ 2R, bit 1
Rser1_n ladn1 ladn2 {100k*ladder*rscale} $ R
Rleg2_n code2_b ladn2 {200k*ladder*rscale} $ 2R, bit 2
Rser2_n ladn2 ladn3 {100k*ladder*rscale} $ R
Rleg3_n code3_b ladn3 {200k*ladder*rscale} $ 2R, bit 3
Rser3_n ladn3 ladn4 {100k*ladder*rscale} $ R
Rleg4_n code4_b ladn4 {200k*ladder*rscale} $ 2R, bit 4
Rser4_n ladn4 ladn5 {100k*ladder*rscale} $ R
Rleg5_n code5_b ladn5 {200k*ladder*rscale} $ 2R, bit 5
Rser5_n ladn5 th_n {100k*ladder*rscale} $ R
Rleg6_n code6_b th_n {200k*ladder*rscale} $ 2R, bit 6
Rup_n vdd th_n {pull_up*rscale} $ matches Rup_p
Rdn_n th_n vss {pull_down*rscale} $ matches Rdn_p

* Hold against slicer kickback
Chold_p th_p vss {hold*cscale} $ kickback ripple 1 mV, decision memory under 0.2 mV
Chold_n th_n vss {hold*cscale} $ matches Chold_p

* Wire load
Cw_th_p th_p vss {cwire*cscale}
Cw_th_n th_n vss {cwire*cscale}
Cw_code6_b code6_b vss {cwire*cscale}
Cw_code5_b code5_b vss {cwire*cscale}
Cw_code4_b code4_b vss {cwire*cscale}
Cw_code3_b code3_b vss {cwire*cscale}
Cw_code2_b code2_b vss {cwire*cscale}
Cw_code1_b code1_b vss {cwire*cscale}
Cw_code0_b code0_b vss {cwire*cscale}
Cw_code6_d code6_d vss {cwire*cscale}
Cw_code5_d code5_d vss {cwire*cscale}
Cw_code4_d code4_d vss {cwire*cscale}
Cw_code3_d code3_d vss {cwire*cscale}
Cw_code2_d code2_d vss {cwire*cscale}
Cw_code1_d code1_d vss {cwire*cscale}
Cw_code0_d code0_d vss {cwire*cscale}
Cw_ladp0 ladp0 vss {cwire*cscale}
Cw_ladp1 ladp1 vss {cwire*cscale}
Cw_ladp2 ladp2 vss {cwire*cscale}
Cw_ladp3 ladp3 vss {cwire*cscale}
Cw_ladp4 ladp4 vss {cwire*cscale}
Cw_ladp5 ladp5 vss {cwire*cscale}
Cw_ladn0 ladn0 vss {cwire*cscale}
Cw_ladn1 ladn1 vss {cwire*cscale}
Cw_ladn2 ladn2 vss {cwire*cscale}
Cw_ladn3 ladn3 vss {cwire*cscale}
Cw_ladn4 ladn4 vss {cwire*cscale}
Cw_ladn5 ladn5 vss {cwire*cscale}
.ends rx_thdac
