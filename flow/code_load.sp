* Code pin loads: gate charge a fin of the devices that rx_ctrl's code pins drive

.include $HEADER

* Supplies and gate ramps, 0 to vdd
Vdd vdd 0 {vdd}
Vcm cm 0 0.5 $ CTLE output common mode at the summer's input switches
Vn gn 0 pwl(0 0 20p 0 70p {vdd})
Vp gp 0 pwl(0 0 20p 0 70p {vdd})
Vi gi 0 pwl(0 0 20p 0 70p {vdd})

* Devices, 100 fins each
Nsw_n 0 gn 0 0 nmos_lvt l=20n nfin=100 $ boost and h1 switches, source and drain at vss
Nsw_p cm gp cm vdd pmos_lvt l=20n nfin=100 $ summer input switches under cal
Ninv_n mid gi 0 0 nmos_lvt l=20n nfin=100 $ rx_thdac code inverter
Ninv_p mid gi vdd vdd pmos_lvt l=20n nfin=100 $ matches Ninv_n
Nbuf_n out mid 0 0 nmos_lvt l=20n nfin=100 $ second inverter on the inverter's output
Nbuf_p out mid vdd vdd pmos_lvt l=20n nfin=100 $ matches Nbuf_n

* Charge drawn over the whole ramp, in attofarads a fin
.tran 0.1p 300p
.meas tran q_n integ i(vn) from=0 to=300p
.meas tran q_p integ i(vp) from=0 to=300p
.meas tran q_inv integ i(vi) from=0 to=300p
.meas tran cfin_n_af param='-q_n/vdd/100*1e18'
.meas tran cfin_p_af param='-q_p/vdd/100*1e18'
.meas tran cfin_inv_af param='-q_inv/vdd/100*1e18'

.control
run
echo tuba-run-complete
.endc
.end
