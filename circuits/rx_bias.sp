* Bias mirror and termination common mode

.subckt rx_bias ibias nbias vcm vdd vss
.param ja=1.2e-15 jp=1.4e-7

* Mirror reference, 10 uA per fin
Ndiode ibias nbias vss vss nmos_lvt l=20n nfin=10 asej={10*ja} adej={10*ja} psej={10*jp} pdej={10*jp} $ 100 uA from the bench, 10 uA per fin
Rfilt ibias nbias {20k*rscale} $ gate filter with Cfilt, the gate draws no DC
Cfilt nbias vss {1p*cscale} $ 20 ns with Rfilt, keeps tail kicks off the mirror

* Termination common mode at 0.72 vdd, 20 uA
Rtop vdd vcm {10k*rscale} $ vcm near 0.5 V for the CTLE input pair
Rbot vcm vss {25k*rscale} $ ratio 25/35 tracks vdd

* Wire load
Cw1 nbias vss {cwire*cscale}
Cw2 vcm vss {cwire*cscale}
.ends rx_bias
