* Demultiplexer 1:4

.subckt rx_dmx4 d ck3 ck1p5 q0 q1 q2 q3 vdd vss

* First stage at 3 GHz, s0 holds the earlier bit of each pair
Xfirst d ck3 s0 s1 vdd vss rx_dmx2

* Second stage at 1.5 GHz
Xearly s0 ck1p5 q0 q2 vdd vss rx_dmx2
Xlate s1 ck1p5 q1 q3 vdd vss rx_dmx2
.ends rx_dmx4
