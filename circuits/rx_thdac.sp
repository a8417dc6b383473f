* Threshold DAC, offset binary

.subckt rx_thdac code6 code5 code4 code3 code2 code1 code0 th_p th_n nbias vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Loads
Rload_p vdd th_p {1.6k*rscale} $ 2 mV of input threshold per code through the slicer
Rload_n vdd th_n {1.6k*rscale} $ matches Rload_p

* Code inverters
Ninv6 code6_b code6 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Npinv6 code6_b code6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Ninv5 code5_b code5 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Npinv5 code5_b code5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Ninv4 code4_b code4 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Npinv4 code4_b code4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Ninv3 code3_b code3 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Npinv3 code3_b code3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Ninv2 code2_b code2 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Npinv2 code2_b code2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Ninv1 code1_b code1 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Npinv1 code1_b code1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Ninv0 code0_b code0 vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum
Npinv0 code0_b code0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ static, minimum

* Steering switches, a set bit sends its current to th_n and raises th_p - th_n
Nsteer6_n th_n code6 src6 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ 64 uA, 4 uA a fin keeps the cell in compliance
Nsteer6_p th_p code6_b src6 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ matches Nsteer6_n
Nsteer5_n th_n code5 src5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ 32 uA, 4 uA a fin keeps the cell in compliance
Nsteer5_p th_p code5_b src5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ matches Nsteer5_n
Nsteer4_n th_n code4 src4 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ 16 uA, 4 uA a fin keeps the cell in compliance
Nsteer4_p th_p code4_b src4 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ matches Nsteer4_n
Nsteer3_n th_n code3 src3 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ 8 uA, 4 uA a fin keeps the cell in compliance
Nsteer3_p th_p code3_b src3 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ matches Nsteer3_n
Nsteer2_n th_n code2 src2 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ 4 uA, 4 uA a fin keeps the cell in compliance
Nsteer2_p th_p code2_b src2 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches Nsteer2_n
Nsteer1_n th_n code1 src1 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ 2 uA, 4 uA a fin keeps the cell in compliance
Nsteer1_p th_p code1_b src1 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches Nsteer1_n
Nsteer0_n th_n code0 src0 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ 1 uA, 4 uA a fin keeps the cell in compliance
Nsteer0_p th_p code0_b src0 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ matches Nsteer0_n

* Centring unit, always on th_p, so that code 64 gives zero
Nsteer_c th_p vdd src_c vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ same drop as a steering switch

* Binary current cells, ten in series at nbias for about 1 uA a fin
* The stack divides the 10 uA per fin of nbias by ten and averages ten threshold draws,
* which keeps the unit mismatch down without an extra bias branch.
Ncell6_0 src6 nbias u6_1 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ weight 64
Ncell6_1 u6_1 nbias u6_2 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_2 u6_2 nbias u6_3 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_3 u6_3 nbias u6_4 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_4 u6_4 nbias u6_5 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_5 u6_5 nbias u6_6 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_6 u6_6 nbias u6_7 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_7 u6_7 nbias u6_8 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_8 u6_8 nbias u6_9 vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell6_9 u6_9 nbias vss vss nmos_lvt l=20n nfin=64 asej={64*ja} adej={64*ja} psej={64*jp} pdej={64*jp} $ stack of ten, weight 64
Ncell5_0 src5 nbias u5_1 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ weight 32
Ncell5_1 u5_1 nbias u5_2 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_2 u5_2 nbias u5_3 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_3 u5_3 nbias u5_4 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_4 u5_4 nbias u5_5 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_5 u5_5 nbias u5_6 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_6 u5_6 nbias u5_7 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_7 u5_7 nbias u5_8 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_8 u5_8 nbias u5_9 vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell5_9 u5_9 nbias vss vss nmos_lvt l=20n nfin=32 asej={32*ja} adej={32*ja} psej={32*jp} pdej={32*jp} $ stack of ten, weight 32
Ncell4_0 src4 nbias u4_1 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ weight 16
Ncell4_1 u4_1 nbias u4_2 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_2 u4_2 nbias u4_3 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_3 u4_3 nbias u4_4 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_4 u4_4 nbias u4_5 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_5 u4_5 nbias u4_6 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_6 u4_6 nbias u4_7 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_7 u4_7 nbias u4_8 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_8 u4_8 nbias u4_9 vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell4_9 u4_9 nbias vss vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ stack of ten, weight 16
Ncell3_0 src3 nbias u3_1 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ weight 8
Ncell3_1 u3_1 nbias u3_2 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_2 u3_2 nbias u3_3 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_3 u3_3 nbias u3_4 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_4 u3_4 nbias u3_5 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_5 u3_5 nbias u3_6 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_6 u3_6 nbias u3_7 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_7 u3_7 nbias u3_8 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_8 u3_8 nbias u3_9 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell3_9 u3_9 nbias vss vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ stack of ten, weight 8
Ncell2_0 src2 nbias u2_1 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ weight 4
Ncell2_1 u2_1 nbias u2_2 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_2 u2_2 nbias u2_3 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_3 u2_3 nbias u2_4 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_4 u2_4 nbias u2_5 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_5 u2_5 nbias u2_6 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_6 u2_6 nbias u2_7 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_7 u2_7 nbias u2_8 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_8 u2_8 nbias u2_9 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell2_9 u2_9 nbias vss vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ stack of ten, weight 4
Ncell1_0 src1 nbias u1_1 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ weight 2
Ncell1_1 u1_1 nbias u1_2 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_2 u1_2 nbias u1_3 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_3 u1_3 nbias u1_4 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_4 u1_4 nbias u1_5 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_5 u1_5 nbias u1_6 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_6 u1_6 nbias u1_7 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_7 u1_7 nbias u1_8 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_8 u1_8 nbias u1_9 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell1_9 u1_9 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ stack of ten, weight 2
Ncell0_0 src0 nbias u0_1 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ weight 1
Ncell0_1 u0_1 nbias u0_2 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_2 u0_2 nbias u0_3 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_3 u0_3 nbias u0_4 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_4 u0_4 nbias u0_5 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_5 u0_5 nbias u0_6 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_6 u0_6 nbias u0_7 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_7 u0_7 nbias u0_8 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_8 u0_8 nbias u0_9 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncell0_9 u0_9 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_0 src_c nbias uc_1 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ weight 1
Ncellc_1 uc_1 nbias uc_2 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_2 uc_2 nbias uc_3 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_3 uc_3 nbias uc_4 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_4 uc_4 nbias uc_5 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_5 uc_5 nbias uc_6 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_6 uc_6 nbias uc_7 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_7 uc_7 nbias uc_8 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_8 uc_8 nbias uc_9 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1
Ncellc_9 uc_9 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ stack of ten, weight 1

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
Cw_u6_1 u6_1 vss {cwire*cscale}
Cw_u6_2 u6_2 vss {cwire*cscale}
Cw_u6_3 u6_3 vss {cwire*cscale}
Cw_u6_4 u6_4 vss {cwire*cscale}
Cw_u6_5 u6_5 vss {cwire*cscale}
Cw_u6_6 u6_6 vss {cwire*cscale}
Cw_u6_7 u6_7 vss {cwire*cscale}
Cw_u6_8 u6_8 vss {cwire*cscale}
Cw_u6_9 u6_9 vss {cwire*cscale}
Cw_src6 src6 vss {cwire*cscale}
Cw_u5_1 u5_1 vss {cwire*cscale}
Cw_u5_2 u5_2 vss {cwire*cscale}
Cw_u5_3 u5_3 vss {cwire*cscale}
Cw_u5_4 u5_4 vss {cwire*cscale}
Cw_u5_5 u5_5 vss {cwire*cscale}
Cw_u5_6 u5_6 vss {cwire*cscale}
Cw_u5_7 u5_7 vss {cwire*cscale}
Cw_u5_8 u5_8 vss {cwire*cscale}
Cw_u5_9 u5_9 vss {cwire*cscale}
Cw_src5 src5 vss {cwire*cscale}
Cw_u4_1 u4_1 vss {cwire*cscale}
Cw_u4_2 u4_2 vss {cwire*cscale}
Cw_u4_3 u4_3 vss {cwire*cscale}
Cw_u4_4 u4_4 vss {cwire*cscale}
Cw_u4_5 u4_5 vss {cwire*cscale}
Cw_u4_6 u4_6 vss {cwire*cscale}
Cw_u4_7 u4_7 vss {cwire*cscale}
Cw_u4_8 u4_8 vss {cwire*cscale}
Cw_u4_9 u4_9 vss {cwire*cscale}
Cw_src4 src4 vss {cwire*cscale}
Cw_u3_1 u3_1 vss {cwire*cscale}
Cw_u3_2 u3_2 vss {cwire*cscale}
Cw_u3_3 u3_3 vss {cwire*cscale}
Cw_u3_4 u3_4 vss {cwire*cscale}
Cw_u3_5 u3_5 vss {cwire*cscale}
Cw_u3_6 u3_6 vss {cwire*cscale}
Cw_u3_7 u3_7 vss {cwire*cscale}
Cw_u3_8 u3_8 vss {cwire*cscale}
Cw_u3_9 u3_9 vss {cwire*cscale}
Cw_src3 src3 vss {cwire*cscale}
Cw_u2_1 u2_1 vss {cwire*cscale}
Cw_u2_2 u2_2 vss {cwire*cscale}
Cw_u2_3 u2_3 vss {cwire*cscale}
Cw_u2_4 u2_4 vss {cwire*cscale}
Cw_u2_5 u2_5 vss {cwire*cscale}
Cw_u2_6 u2_6 vss {cwire*cscale}
Cw_u2_7 u2_7 vss {cwire*cscale}
Cw_u2_8 u2_8 vss {cwire*cscale}
Cw_u2_9 u2_9 vss {cwire*cscale}
Cw_src2 src2 vss {cwire*cscale}
Cw_u1_1 u1_1 vss {cwire*cscale}
Cw_u1_2 u1_2 vss {cwire*cscale}
Cw_u1_3 u1_3 vss {cwire*cscale}
Cw_u1_4 u1_4 vss {cwire*cscale}
Cw_u1_5 u1_5 vss {cwire*cscale}
Cw_u1_6 u1_6 vss {cwire*cscale}
Cw_u1_7 u1_7 vss {cwire*cscale}
Cw_u1_8 u1_8 vss {cwire*cscale}
Cw_u1_9 u1_9 vss {cwire*cscale}
Cw_src1 src1 vss {cwire*cscale}
Cw_u0_1 u0_1 vss {cwire*cscale}
Cw_u0_2 u0_2 vss {cwire*cscale}
Cw_u0_3 u0_3 vss {cwire*cscale}
Cw_u0_4 u0_4 vss {cwire*cscale}
Cw_u0_5 u0_5 vss {cwire*cscale}
Cw_u0_6 u0_6 vss {cwire*cscale}
Cw_u0_7 u0_7 vss {cwire*cscale}
Cw_u0_8 u0_8 vss {cwire*cscale}
Cw_u0_9 u0_9 vss {cwire*cscale}
Cw_src0 src0 vss {cwire*cscale}
Cw_uc_1 uc_1 vss {cwire*cscale}
Cw_uc_2 uc_2 vss {cwire*cscale}
Cw_uc_3 uc_3 vss {cwire*cscale}
Cw_uc_4 uc_4 vss {cwire*cscale}
Cw_uc_5 uc_5 vss {cwire*cscale}
Cw_uc_6 uc_6 vss {cwire*cscale}
Cw_uc_7 uc_7 vss {cwire*cscale}
Cw_uc_8 uc_8 vss {cwire*cscale}
Cw_uc_9 uc_9 vss {cwire*cscale}
Cw_src_c src_c vss {cwire*cscale}
.ends rx_thdac
