* h1 tap current DAC, two matched outputs

.subckt rx_h1dac code4 code3 code2 code1 code0 ibias_in ih1_even ih1_odd vss
.param ja=1.2e-15 jp=1.4e-7

* Bit 4, even output
Nsw_e4 ih1_even code4 e4_d vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ 16 LSB at the density of Nsw_e0, so every bit drops the same
Nm_e4a e4_d ibias_in e4_m vss nmos_lvt l=20n nfin=1024 asej={1024*ja} adej={1024*ja} psej={1024*jp} pdej={1024*jp} $ 16 LSB, same density as Nm_e0a
Nm_e4b e4_m ibias_in e4_s vss nmos_lvt l=20n nfin=1024 asej={1024*ja} adej={1024*ja} psej={1024*jp} pdej={1024*jp} $ as Nm_e0b
Re4 e4_s vss {1.84375k*rscale} $ Re0/16

* Bit 3, even output
Nsw_e3 ih1_even code3 e3_d vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ 8 LSB, as Nsw_e4
Nm_e3a e3_d ibias_in e3_m vss nmos_lvt l=20n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} $ 8 LSB, as Nm_e4a
Nm_e3b e3_m ibias_in e3_s vss nmos_lvt l=20n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} $ as Nm_e0b
Re3 e3_s vss {3.6875k*rscale} $ Re0/8

* Bit 2, even output
Nsw_e2 ih1_even code2 e2_d vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ 4 LSB, as Nsw_e4
Nm_e2a e2_d ibias_in e2_m vss nmos_lvt l=20n nfin=256 asej={256*ja} adej={256*ja} psej={256*jp} pdej={256*jp} $ 4 LSB, as Nm_e4a
Nm_e2b e2_m ibias_in e2_s vss nmos_lvt l=20n nfin=256 asej={256*ja} adej={256*ja} psej={256*jp} pdej={256*jp} $ as Nm_e0b
Re2 e2_s vss {7.375k*rscale} $ Re0/4

* Bit 1, even output
Nsw_e1 ih1_even code1 e1_d vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 2 LSB, as Nsw_e4
Nm_e1a e1_d ibias_in e1_m vss nmos_lvt l=20n nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp} $ 2 LSB, as Nm_e4a
Nm_e1b e1_m ibias_in e1_s vss nmos_lvt l=20n nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp} $ as Nm_e0b
Re1 e1_s vss {14.75k*rscale} $ Re0/2

* Bit 0, even output
Nsw_e0 ih1_even code0 e0_d vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ one fin per LSB, its on-resistance keeps the tap dip off the stack
Nm_e0a e0_d ibias_in e0_m vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ 64 fins per LSB at 0.1 uA per fin, matching area for 1.1 % per LSB
Nm_e0b e0_m ibias_in e0_s vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ second in series doubles the area and keeps Nm_e0a saturated
Re0 e0_s vss {29.5k*rscale} $ 6.3 uA LSB at tt, tracks the summer load so h1 ignores rscale

* Bit 4, odd output
Nsw_o4 ih1_odd code4 o4_d vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ as Nsw_e4
Nm_o4a o4_d ibias_in o4_m vss nmos_lvt l=20n nfin=1024 asej={1024*ja} adej={1024*ja} psej={1024*jp} pdej={1024*jp} $ as Nm_e4a
Nm_o4b o4_m ibias_in o4_s vss nmos_lvt l=20n nfin=1024 asej={1024*ja} adej={1024*ja} psej={1024*jp} pdej={1024*jp} $ as Nm_e4b
Ro4 o4_s vss {1.84375k*rscale} $ as Re4

* Bit 3, odd output
Nsw_o3 ih1_odd code3 o3_d vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ as Nsw_e3
Nm_o3a o3_d ibias_in o3_m vss nmos_lvt l=20n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} $ as Nm_e3a
Nm_o3b o3_m ibias_in o3_s vss nmos_lvt l=20n nfin=512 asej={512*ja} adej={512*ja} psej={512*jp} pdej={512*jp} $ as Nm_e3b
Ro3 o3_s vss {3.6875k*rscale} $ as Re3

* Bit 2, odd output
Nsw_o2 ih1_odd code2 o2_d vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ as Nsw_e2
Nm_o2a o2_d ibias_in o2_m vss nmos_lvt l=20n nfin=256 asej={256*ja} adej={256*ja} psej={256*jp} pdej={256*jp} $ as Nm_e2a
Nm_o2b o2_m ibias_in o2_s vss nmos_lvt l=20n nfin=256 asej={256*ja} adej={256*ja} psej={256*jp} pdej={256*jp} $ as Nm_e2b
Ro2 o2_s vss {7.375k*rscale} $ as Re2

* Bit 1, odd output
Nsw_o1 ih1_odd code1 o1_d vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ as Nsw_e1
Nm_o1a o1_d ibias_in o1_m vss nmos_lvt l=20n nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp} $ as Nm_e1a
Nm_o1b o1_m ibias_in o1_s vss nmos_lvt l=20n nfin=128 asej={128*ja} adej={128*ja} psej={128*jp} pdej={128*jp} $ as Nm_e1b
Ro1 o1_s vss {14.75k*rscale} $ as Re1

* Bit 0, odd output
Nsw_o0 ih1_odd code0 o0_d vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ as Nsw_e0
Nm_o0a o0_d ibias_in o0_m vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ as Nm_e0a
Nm_o0b o0_m ibias_in o0_s vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ as Nm_e0b
Ro0 o0_s vss {29.5k*rscale} $ as Re0

* Wire load
Cih1_even ih1_even vss {cwire*cscale}
Cih1_odd ih1_odd vss {cwire*cscale}
Ce4_d e4_d vss {cwire*cscale}
Ce4_m e4_m vss {cwire*cscale}
Ce4_s e4_s vss {cwire*cscale}
Ce3_d e3_d vss {cwire*cscale}
Ce3_m e3_m vss {cwire*cscale}
Ce3_s e3_s vss {cwire*cscale}
Ce2_d e2_d vss {cwire*cscale}
Ce2_m e2_m vss {cwire*cscale}
Ce2_s e2_s vss {cwire*cscale}
Ce1_d e1_d vss {cwire*cscale}
Ce1_m e1_m vss {cwire*cscale}
Ce1_s e1_s vss {cwire*cscale}
Ce0_d e0_d vss {cwire*cscale}
Ce0_m e0_m vss {cwire*cscale}
Ce0_s e0_s vss {cwire*cscale}
Co4_d o4_d vss {cwire*cscale}
Co4_m o4_m vss {cwire*cscale}
Co4_s o4_s vss {cwire*cscale}
Co3_d o3_d vss {cwire*cscale}
Co3_m o3_m vss {cwire*cscale}
Co3_s o3_s vss {cwire*cscale}
Co2_d o2_d vss {cwire*cscale}
Co2_m o2_m vss {cwire*cscale}
Co2_s o2_s vss {cwire*cscale}
Co1_d o1_d vss {cwire*cscale}
Co1_m o1_m vss {cwire*cscale}
Co1_s o1_s vss {cwire*cscale}
Co0_d o0_d vss {cwire*cscale}
Co0_m o0_m vss {cwire*cscale}
Co0_s o0_s vss {cwire*cscale}
.ends rx_h1dac
