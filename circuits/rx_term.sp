* Input termination with pi-split pad capacitance

.subckt rx_term pad_p pad_n in_p in_n vcm vss

* Pad and primary ESD
Cpad_p pad_p vss {120f*cscale} $ 120 of the 200 fF at the pad
Cpad_n pad_n vss {120f*cscale} $ matches Cpad_p

* Series peaking
Lpk_p pad_p lp {0.5n*lscale} $ centres the pi between the two capacitors
Rpk_p lp in_p {2*3.14159265*6e9*0.5n*lscale/10} $ Q = 10 at 6 GHz
Lpk_n pad_n ln {0.5n*lscale} $ matches Lpk_p
Rpk_n ln in_n {2*3.14159265*6e9*0.5n*lscale/10} $ Q = 10 at 6 GHz

* Secondary ESD and termination
Cesd_p in_p vss {80f*cscale} $ the other 80 fF, beside the CTLE gates
Cesd_n in_n vss {80f*cscale} $ matches Cesd_p
Rterm_p in_p vcm {50*rscale} $ half of the 100 ohm differential termination
Rterm_n in_n vcm {50*rscale} $ matches Rterm_p
Cdec vcm vss {4p*cscale} $ holds the centre tap below 100 MHz against the 7 kohm divider

* Wire load
Cw1 lp vss {cwire*cscale}
Cw2 ln vss {cwire*cscale}
Cw3 in_p vss {cwire*cscale}
Cw4 in_n vss {cwire*cscale}
.ends rx_term
