* CTLE stage with shunt-series peaked load

.subckt rx_ctle in_p in_n out_p out_n boost3 boost2 boost1 boost0 nbias vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Shunt-series peaked load, after Transimpedance Amplifier Design using 0.18 um CMOS Technology, section 5.2.2
* RD = 170 ohm, C1 (drain) about 24 fF, C2 (output) about 17 fF with the next gates and C2p
* (20 fF in the first stage, 13 fF before the summers)
* L1 = RD^2 C2 = 0.5 nH (ratio 1.0), L2 = L1/2 = 0.25 nH (ratio 0.5), C1/C2 about 1.4
L2p vdd l2p {0.25n*lscale} $ L2 = L1/2
R2p l2p tp {2*3.14159265*6e9*0.25n*lscale/10} $ Q = 10 at 6 GHz
RDp tp dn {170*rscale} $ 0.2 V drop at 1.18 mA, output CM near 0.5 V
L1p dn l1p {0.5n*lscale} $ L1 = RD^2 C2
Rq1p dn l1p {300*rscale} $ damps L1 with C1 and C2 near 60 GHz, 16 times its reactance at 6 GHz
R1p l1p out_n {2*3.14159265*6e9*0.5n*lscale/10} $ Q = 10 at 6 GHz
L2n vdd l2n {0.25n*lscale} $ matches L2p
R2n l2n tn {2*3.14159265*6e9*0.25n*lscale/10} $ Q = 10 at 6 GHz
RDn tn dp {170*rscale} $ matches RDp
L1n dp l1n {0.5n*lscale} $ matches L1p
Rq1n dp l1n {300*rscale} $ matches Rq1p
R1n l1n out_p {2*3.14159265*6e9*0.5n*lscale/10} $ Q = 10 at 6 GHz
C2p out_p vss {10f*cscale} $ pads C2 up to C1
C2n out_n vss {10f*cscale} $ matches C2p

* Input pair, dn falls when in_p rises
Nin_p dn in_p sp vss nmos_lvt l=20n nfin=320 asej={320*ja} adej={320*ja} psej={320*jp} pdej={320*jp} $ 3.7 uA/fin, gm/Id near 15 and sources near 0.18 V for tail headroom
Nin_n dp in_n sn vss nmos_lvt l=20n nfin=320 asej={320*ja} adej={320*ja} psej={320*jp} pdej={320*jp} $ matches Nin_p

* Tails on nbias
Cnb nbias vss {1p*cscale} $ holds nbias against source steps coupled through the tails' gate to drain
Ntail_p sp nbias vss vss nmos_lvt l=20n nfin=132 asej={132*ja} adej={132*ja} psej={132*jp} pdej={132*jp} $ 13.2 x nbias, 1.18 mA at 0.18 V drain
Ntail_n sn nbias vss vss nmos_lvt l=20n nfin=132 asej={132*ja} adej={132*ja} psej={132*jp} pdej={132*jp} $ matches Ntail_p

* Degeneration, DC gain 1/(1 + gm Rs/2)
Rs sp sn {360*rscale} $ gm Rs/2 near 3.2, about 8.5 dB of boost per stage

* Boost bank, zero at 1/(Rs Cs) down to 1 GHz at code 15
* Switch nodes rest at vss so that the switches see the full vdd on their gates
Cb3p sp b3p {480f*cscale} $ 240 fF across the sources
Cb3n sn b3n {480f*cscale} $ matches Cb3p
Nsw3 b3p boost3 b3n vss nmos_lvt l=20n nfin=96 asej={96*ja} adej={96*ja} psej={96*jp} pdej={96*jp} $ Ron well under 1/(2 pi 6 GHz Cs)
Rb3p b3p vss {100k*rscale} $ DC level only, kept high to avoid a slow tail
Rb3n b3n vss {100k*rscale} $ DC level only, kept high to avoid a slow tail
Cb2p sp b2p {240f*cscale} $ 120 fF across the sources
Cb2n sn b2n {240f*cscale} $ matches Cb2p
Nsw2 b2p boost2 b2n vss nmos_lvt l=20n nfin=48 asej={48*ja} adej={48*ja} psej={48*jp} pdej={48*jp} $ binary with its cap
Rb2p b2p vss {100k*rscale} $ DC level only, kept high to avoid a slow tail
Rb2n b2n vss {100k*rscale} $ DC level only, kept high to avoid a slow tail
Cb1p sp b1p {120f*cscale} $ 60 fF across the sources
Cb1n sn b1n {120f*cscale} $ matches Cb1p
Nsw1 b1p boost1 b1n vss nmos_lvt l=20n nfin=24 asej={24*ja} adej={24*ja} psej={24*jp} pdej={24*jp} $ binary with its cap
Rb1p b1p vss {100k*rscale} $ DC level only, kept high to avoid a slow tail
Rb1n b1n vss {100k*rscale} $ DC level only, kept high to avoid a slow tail
Cb0p sp b0p {60f*cscale} $ 30 fF across the sources, one LSB
Cb0n sn b0n {60f*cscale} $ matches Cb0p
Nsw0 b0p boost0 b0n vss nmos_lvt l=20n nfin=12 asej={12*ja} adej={12*ja} psej={12*jp} pdej={12*jp} $ binary with its cap
Rb0p b0p vss {100k*rscale} $ DC level only, kept high to avoid a slow tail
Rb0n b0n vss {100k*rscale} $ DC level only, kept high to avoid a slow tail

* Wire load
Cw1 tp vss {cwire*cscale}
Cw2 tn vss {cwire*cscale}
Cw3 l2p vss {cwire*cscale}
Cw4 l2n vss {cwire*cscale}
Cw5 dp vss {cwire*cscale}
Cw6 dn vss {cwire*cscale}
Cw7 l1p vss {cwire*cscale}
Cw8 l1n vss {cwire*cscale}
Cw9 out_p vss {cwire*cscale}
Cw10 out_n vss {cwire*cscale}
Cw11 sp vss {cwire*cscale}
Cw12 sn vss {cwire*cscale}
Cw13 b3p vss {cwire*cscale}
Cw14 b3n vss {cwire*cscale}
Cw15 b2p vss {cwire*cscale}
Cw16 b2n vss {cwire*cscale}
Cw17 b1p vss {cwire*cscale}
Cw18 b1n vss {cwire*cscale}
Cw19 b0p vss {cwire*cscale}
Cw20 b0n vss {cwire*cscale}
.ends rx_ctle
