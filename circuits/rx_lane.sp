* Receiver lane

.subckt rx_lane pad_p pad_n ck_p ck_n ibias rst cal boost3 boost2 boost1 boost0
+ h1c4 h1c3 h1c2 h1c1 h1c0 tre6 tre5 tre4 tre3 tre2 tre1 tre0
+ tro6 tro5 tro4 tro3 tro2 tro1 tro0 trx6 trx5 trx4 trx3 trx2 trx1 trx0
+ lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ word0 word1 word2 word3 word4 word5 word6 word7 err0 err1 err2 err3 ck1p5 ck750
+ vdd_ctle vdd_sum vdd_slc vdd_dac vdd_ckbuf vdd_div vdd_ret vdd_dmx vdd_bias vss

* Bias and termination
Xbias ibias nbias vcm vdd_bias vss rx_bias
Xterm pad_p pad_n in_p in_n vcm vss rx_term

* Two CTLE stages on one boost code
Xctle1 in_p in_n mid_p mid_n boost3 boost2 boost1 boost0 nbias vdd_ctle vss rx_ctle
Xctle2 mid_p mid_n ctle_p ctle_n boost3 boost2 boost1 boost0 nbias vdd_ctle vss rx_ctle

* Half-rate DFE with the error slicer
Xdfe ctle_p ctle_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0
+ tre6 tre5 tre4 tre3 tre2 tre1 tre0 tro6 tro5 tro4 tro3 tro2 tro1 tro0
+ trx6 trx5 trx4 trx3 trx2 trx1 trx0 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 nbias
+ d_even d_odd d_err sume_p sume_n sumo_p sumo_n vdd_sum vdd_slc vdd_dac vss rx_dfe

* Clocks
Xckbuf ck_p ck_n cke cko ckdiv vdd_ckbuf vss rx_ckbuf
Xdiv ckdiv rst ck3 ck1p5 ck750 vdd_div vss rx_div

* Even and error decisions moved to the odd clock
Xret_even d_even cko r_even vdd_ret vss rx_retime
Xret_err d_err cko r_err vdd_ret vss rx_retime

* Demultiplexers to 1.5 GHz words, word0 is the earliest bit
Xdmx_even r_even ck3 ck1p5 word0 word2 word4 word6 vdd_dmx vss rx_dmx4
Xdmx_odd d_odd ck3 ck1p5 word1 word3 word5 word7 vdd_dmx vss rx_dmx4
Xdmx_err r_err ck3 ck1p5 err0 err1 err2 err3 vdd_dmx vss rx_dmx4
.ends rx_lane
