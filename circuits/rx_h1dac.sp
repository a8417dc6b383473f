* h1 tap current DAC, two matched outputs

.subckt rx_h1dac code4 code3 code2 code1 code0 ibias_in ih1_even ih1_odd vss
.param ja=1.2e-15 jp=1.4e-7

* Bit 4, even output
Nsw_e4 ih1_even code4 e4_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ two LSB units per fin, near saturation, so a dip of ih1 while the tap switches barely reaches the slow stack
Ne4_1 e4_0 ibias_in e4_1 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ 16 LSB units, as Ne0_1
Ne4_2 e4_1 ibias_in e4_2 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_3 e4_2 ibias_in e4_3 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_4 e4_3 ibias_in e4_4 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_5 e4_4 ibias_in e4_5 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_6 e4_5 ibias_in e4_6 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_7 e4_6 ibias_in e4_7 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_8 e4_7 ibias_in e4_8 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_9 e4_8 ibias_in e4_9 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_10 e4_9 ibias_in e4_10 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_11 e4_10 ibias_in e4_11 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_12 e4_11 ibias_in e4_12 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_13 e4_12 ibias_in e4_13 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_14 e4_13 ibias_in e4_14 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_15 e4_14 ibias_in e4_15 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_16 e4_15 ibias_in e4_16 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_17 e4_16 ibias_in e4_17 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_18 e4_17 ibias_in e4_18 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_19 e4_18 ibias_in e4_19 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_20 e4_19 ibias_in e4_20 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_21 e4_20 ibias_in e4_21 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_22 e4_21 ibias_in e4_22 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_23 e4_22 ibias_in e4_23 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
Ne4_24 e4_23 ibias_in vss vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1

* Bit 3, even output
Nsw_e3 ih1_even code3 e3_0 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ as Nsw_e4
Ne3_1 e3_0 ibias_in e3_1 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ 8 LSB units, as Ne0_1
Ne3_2 e3_1 ibias_in e3_2 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_3 e3_2 ibias_in e3_3 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_4 e3_3 ibias_in e3_4 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_5 e3_4 ibias_in e3_5 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_6 e3_5 ibias_in e3_6 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_7 e3_6 ibias_in e3_7 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_8 e3_7 ibias_in e3_8 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_9 e3_8 ibias_in e3_9 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_10 e3_9 ibias_in e3_10 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_11 e3_10 ibias_in e3_11 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_12 e3_11 ibias_in e3_12 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_13 e3_12 ibias_in e3_13 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_14 e3_13 ibias_in e3_14 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_15 e3_14 ibias_in e3_15 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_16 e3_15 ibias_in e3_16 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_17 e3_16 ibias_in e3_17 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_18 e3_17 ibias_in e3_18 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_19 e3_18 ibias_in e3_19 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_20 e3_19 ibias_in e3_20 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_21 e3_20 ibias_in e3_21 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_22 e3_21 ibias_in e3_22 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_23 e3_22 ibias_in e3_23 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
Ne3_24 e3_23 ibias_in vss vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1

* Bit 2, even output
Nsw_e2 ih1_even code2 e2_0 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ as Nsw_e4
Ne2_1 e2_0 ibias_in e2_1 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ 4 LSB units, as Ne0_1
Ne2_2 e2_1 ibias_in e2_2 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_3 e2_2 ibias_in e2_3 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_4 e2_3 ibias_in e2_4 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_5 e2_4 ibias_in e2_5 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_6 e2_5 ibias_in e2_6 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_7 e2_6 ibias_in e2_7 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_8 e2_7 ibias_in e2_8 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_9 e2_8 ibias_in e2_9 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_10 e2_9 ibias_in e2_10 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_11 e2_10 ibias_in e2_11 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_12 e2_11 ibias_in e2_12 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_13 e2_12 ibias_in e2_13 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_14 e2_13 ibias_in e2_14 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_15 e2_14 ibias_in e2_15 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_16 e2_15 ibias_in e2_16 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_17 e2_16 ibias_in e2_17 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_18 e2_17 ibias_in e2_18 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_19 e2_18 ibias_in e2_19 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_20 e2_19 ibias_in e2_20 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_21 e2_20 ibias_in e2_21 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_22 e2_21 ibias_in e2_22 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_23 e2_22 ibias_in e2_23 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
Ne2_24 e2_23 ibias_in vss vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1

* Bit 1, even output
Nsw_e1 ih1_even code1 e1_0 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ smallest switch, one LSB unit
Ne1_1 e1_0 ibias_in e1_1 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ 2 LSB units, as Ne0_1
Ne1_2 e1_1 ibias_in e1_2 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_3 e1_2 ibias_in e1_3 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_4 e1_3 ibias_in e1_4 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_5 e1_4 ibias_in e1_5 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_6 e1_5 ibias_in e1_6 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_7 e1_6 ibias_in e1_7 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_8 e1_7 ibias_in e1_8 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_9 e1_8 ibias_in e1_9 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_10 e1_9 ibias_in e1_10 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_11 e1_10 ibias_in e1_11 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_12 e1_11 ibias_in e1_12 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_13 e1_12 ibias_in e1_13 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_14 e1_13 ibias_in e1_14 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_15 e1_14 ibias_in e1_15 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_16 e1_15 ibias_in e1_16 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_17 e1_16 ibias_in e1_17 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_18 e1_17 ibias_in e1_18 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_19 e1_18 ibias_in e1_19 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_20 e1_19 ibias_in e1_20 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_21 e1_20 ibias_in e1_21 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_22 e1_21 ibias_in e1_22 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_23 e1_22 ibias_in e1_23 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
Ne1_24 e1_23 ibias_in vss vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1

* Bit 0, even output
Nsw_e0 ih1_even code0 e0_0 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ smallest switch, one LSB unit
Ne0_1 e0_0 ibias_in e0_1 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ 24 in series at nbias give 6.1 uA per 15 fins, 360 fins per LSB keep 3 sigma even to odd under half a step
Ne0_2 e0_1 ibias_in e0_2 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_3 e0_2 ibias_in e0_3 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_4 e0_3 ibias_in e0_4 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_5 e0_4 ibias_in e0_5 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_6 e0_5 ibias_in e0_6 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_7 e0_6 ibias_in e0_7 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_8 e0_7 ibias_in e0_8 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_9 e0_8 ibias_in e0_9 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_10 e0_9 ibias_in e0_10 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_11 e0_10 ibias_in e0_11 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_12 e0_11 ibias_in e0_12 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_13 e0_12 ibias_in e0_13 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_14 e0_13 ibias_in e0_14 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_15 e0_14 ibias_in e0_15 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_16 e0_15 ibias_in e0_16 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_17 e0_16 ibias_in e0_17 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_18 e0_17 ibias_in e0_18 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_19 e0_18 ibias_in e0_19 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_20 e0_19 ibias_in e0_20 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_21 e0_20 ibias_in e0_21 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_22 e0_21 ibias_in e0_22 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_23 e0_22 ibias_in e0_23 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
Ne0_24 e0_23 ibias_in vss vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1

* Bit 4, odd output
Nsw_o4 ih1_odd code4 o4_0 vss nmos_lvt l=20n nfin=8 asej={8*ja} adej={8*ja} psej={8*jp} pdej={8*jp} $ as Nsw_e4
No4_1 o4_0 ibias_in o4_1 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ 16 LSB units, as Ne0_1
No4_2 o4_1 ibias_in o4_2 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_3 o4_2 ibias_in o4_3 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_4 o4_3 ibias_in o4_4 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_5 o4_4 ibias_in o4_5 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_6 o4_5 ibias_in o4_6 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_7 o4_6 ibias_in o4_7 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_8 o4_7 ibias_in o4_8 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_9 o4_8 ibias_in o4_9 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_10 o4_9 ibias_in o4_10 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_11 o4_10 ibias_in o4_11 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_12 o4_11 ibias_in o4_12 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_13 o4_12 ibias_in o4_13 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_14 o4_13 ibias_in o4_14 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_15 o4_14 ibias_in o4_15 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_16 o4_15 ibias_in o4_16 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_17 o4_16 ibias_in o4_17 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_18 o4_17 ibias_in o4_18 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_19 o4_18 ibias_in o4_19 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_20 o4_19 ibias_in o4_20 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_21 o4_20 ibias_in o4_21 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_22 o4_21 ibias_in o4_22 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_23 o4_22 ibias_in o4_23 vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1
No4_24 o4_23 ibias_in vss vss nmos_lvt l=20n nfin=240 asej={240*ja} adej={240*ja} psej={240*jp} pdej={240*jp} $ stack, as Ne0_1

* Bit 3, odd output
Nsw_o3 ih1_odd code3 o3_0 vss nmos_lvt l=20n nfin=4 asej={4*ja} adej={4*ja} psej={4*jp} pdej={4*jp} $ as Nsw_e3
No3_1 o3_0 ibias_in o3_1 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ 8 LSB units, as Ne0_1
No3_2 o3_1 ibias_in o3_2 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_3 o3_2 ibias_in o3_3 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_4 o3_3 ibias_in o3_4 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_5 o3_4 ibias_in o3_5 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_6 o3_5 ibias_in o3_6 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_7 o3_6 ibias_in o3_7 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_8 o3_7 ibias_in o3_8 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_9 o3_8 ibias_in o3_9 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_10 o3_9 ibias_in o3_10 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_11 o3_10 ibias_in o3_11 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_12 o3_11 ibias_in o3_12 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_13 o3_12 ibias_in o3_13 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_14 o3_13 ibias_in o3_14 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_15 o3_14 ibias_in o3_15 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_16 o3_15 ibias_in o3_16 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_17 o3_16 ibias_in o3_17 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_18 o3_17 ibias_in o3_18 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_19 o3_18 ibias_in o3_19 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_20 o3_19 ibias_in o3_20 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_21 o3_20 ibias_in o3_21 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_22 o3_21 ibias_in o3_22 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_23 o3_22 ibias_in o3_23 vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1
No3_24 o3_23 ibias_in vss vss nmos_lvt l=20n nfin=120 asej={120*ja} adej={120*ja} psej={120*jp} pdej={120*jp} $ stack, as Ne0_1

* Bit 2, odd output
Nsw_o2 ih1_odd code2 o2_0 vss nmos_lvt l=20n nfin=2 asej={2*ja} adej={2*ja} psej={2*jp} pdej={2*jp} $ as Nsw_e2
No2_1 o2_0 ibias_in o2_1 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ 4 LSB units, as Ne0_1
No2_2 o2_1 ibias_in o2_2 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_3 o2_2 ibias_in o2_3 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_4 o2_3 ibias_in o2_4 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_5 o2_4 ibias_in o2_5 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_6 o2_5 ibias_in o2_6 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_7 o2_6 ibias_in o2_7 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_8 o2_7 ibias_in o2_8 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_9 o2_8 ibias_in o2_9 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_10 o2_9 ibias_in o2_10 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_11 o2_10 ibias_in o2_11 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_12 o2_11 ibias_in o2_12 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_13 o2_12 ibias_in o2_13 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_14 o2_13 ibias_in o2_14 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_15 o2_14 ibias_in o2_15 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_16 o2_15 ibias_in o2_16 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_17 o2_16 ibias_in o2_17 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_18 o2_17 ibias_in o2_18 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_19 o2_18 ibias_in o2_19 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_20 o2_19 ibias_in o2_20 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_21 o2_20 ibias_in o2_21 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_22 o2_21 ibias_in o2_22 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_23 o2_22 ibias_in o2_23 vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1
No2_24 o2_23 ibias_in vss vss nmos_lvt l=20n nfin=60 asej={60*ja} adej={60*ja} psej={60*jp} pdej={60*jp} $ stack, as Ne0_1

* Bit 1, odd output
Nsw_o1 ih1_odd code1 o1_0 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ as Nsw_e1
No1_1 o1_0 ibias_in o1_1 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ 2 LSB units, as Ne0_1
No1_2 o1_1 ibias_in o1_2 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_3 o1_2 ibias_in o1_3 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_4 o1_3 ibias_in o1_4 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_5 o1_4 ibias_in o1_5 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_6 o1_5 ibias_in o1_6 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_7 o1_6 ibias_in o1_7 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_8 o1_7 ibias_in o1_8 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_9 o1_8 ibias_in o1_9 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_10 o1_9 ibias_in o1_10 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_11 o1_10 ibias_in o1_11 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_12 o1_11 ibias_in o1_12 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_13 o1_12 ibias_in o1_13 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_14 o1_13 ibias_in o1_14 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_15 o1_14 ibias_in o1_15 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_16 o1_15 ibias_in o1_16 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_17 o1_16 ibias_in o1_17 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_18 o1_17 ibias_in o1_18 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_19 o1_18 ibias_in o1_19 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_20 o1_19 ibias_in o1_20 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_21 o1_20 ibias_in o1_21 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_22 o1_21 ibias_in o1_22 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_23 o1_22 ibias_in o1_23 vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1
No1_24 o1_23 ibias_in vss vss nmos_lvt l=20n nfin=30 asej={30*ja} adej={30*ja} psej={30*jp} pdej={30*jp} $ stack, as Ne0_1

* Bit 0, odd output
Nsw_o0 ih1_odd code0 o0_0 vss nmos_lvt l=20n nfin=1 asej={1*ja} adej={1*ja} psej={1*jp} pdej={1*jp} $ as Nsw_e0
No0_1 o0_0 ibias_in o0_1 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ 1 LSB units, as Ne0_1
No0_2 o0_1 ibias_in o0_2 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_3 o0_2 ibias_in o0_3 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_4 o0_3 ibias_in o0_4 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_5 o0_4 ibias_in o0_5 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_6 o0_5 ibias_in o0_6 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_7 o0_6 ibias_in o0_7 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_8 o0_7 ibias_in o0_8 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_9 o0_8 ibias_in o0_9 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_10 o0_9 ibias_in o0_10 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_11 o0_10 ibias_in o0_11 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_12 o0_11 ibias_in o0_12 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_13 o0_12 ibias_in o0_13 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_14 o0_13 ibias_in o0_14 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_15 o0_14 ibias_in o0_15 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_16 o0_15 ibias_in o0_16 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_17 o0_16 ibias_in o0_17 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_18 o0_17 ibias_in o0_18 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_19 o0_18 ibias_in o0_19 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_20 o0_19 ibias_in o0_20 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_21 o0_20 ibias_in o0_21 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_22 o0_21 ibias_in o0_22 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_23 o0_22 ibias_in o0_23 vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1
No0_24 o0_23 ibias_in vss vss nmos_lvt l=20n nfin=15 asej={15*ja} adej={15*ja} psej={15*jp} pdej={15*jp} $ stack, as Ne0_1

* Wire load
Cih1_even ih1_even vss {cwire*cscale}
Cih1_odd ih1_odd vss {cwire*cscale}
Ce4_0 e4_0 vss {cwire*cscale}
Ce4_1 e4_1 vss {cwire*cscale}
Ce4_2 e4_2 vss {cwire*cscale}
Ce4_3 e4_3 vss {cwire*cscale}
Ce4_4 e4_4 vss {cwire*cscale}
Ce4_5 e4_5 vss {cwire*cscale}
Ce4_6 e4_6 vss {cwire*cscale}
Ce4_7 e4_7 vss {cwire*cscale}
Ce4_8 e4_8 vss {cwire*cscale}
Ce4_9 e4_9 vss {cwire*cscale}
Ce4_10 e4_10 vss {cwire*cscale}
Ce4_11 e4_11 vss {cwire*cscale}
Ce4_12 e4_12 vss {cwire*cscale}
Ce4_13 e4_13 vss {cwire*cscale}
Ce4_14 e4_14 vss {cwire*cscale}
Ce4_15 e4_15 vss {cwire*cscale}
Ce4_16 e4_16 vss {cwire*cscale}
Ce4_17 e4_17 vss {cwire*cscale}
Ce4_18 e4_18 vss {cwire*cscale}
Ce4_19 e4_19 vss {cwire*cscale}
Ce4_20 e4_20 vss {cwire*cscale}
Ce4_21 e4_21 vss {cwire*cscale}
Ce4_22 e4_22 vss {cwire*cscale}
Ce4_23 e4_23 vss {cwire*cscale}
Ce3_0 e3_0 vss {cwire*cscale}
Ce3_1 e3_1 vss {cwire*cscale}
Ce3_2 e3_2 vss {cwire*cscale}
Ce3_3 e3_3 vss {cwire*cscale}
Ce3_4 e3_4 vss {cwire*cscale}
Ce3_5 e3_5 vss {cwire*cscale}
Ce3_6 e3_6 vss {cwire*cscale}
Ce3_7 e3_7 vss {cwire*cscale}
Ce3_8 e3_8 vss {cwire*cscale}
Ce3_9 e3_9 vss {cwire*cscale}
Ce3_10 e3_10 vss {cwire*cscale}
Ce3_11 e3_11 vss {cwire*cscale}
Ce3_12 e3_12 vss {cwire*cscale}
Ce3_13 e3_13 vss {cwire*cscale}
Ce3_14 e3_14 vss {cwire*cscale}
Ce3_15 e3_15 vss {cwire*cscale}
Ce3_16 e3_16 vss {cwire*cscale}
Ce3_17 e3_17 vss {cwire*cscale}
Ce3_18 e3_18 vss {cwire*cscale}
Ce3_19 e3_19 vss {cwire*cscale}
Ce3_20 e3_20 vss {cwire*cscale}
Ce3_21 e3_21 vss {cwire*cscale}
Ce3_22 e3_22 vss {cwire*cscale}
Ce3_23 e3_23 vss {cwire*cscale}
Ce2_0 e2_0 vss {cwire*cscale}
Ce2_1 e2_1 vss {cwire*cscale}
Ce2_2 e2_2 vss {cwire*cscale}
Ce2_3 e2_3 vss {cwire*cscale}
Ce2_4 e2_4 vss {cwire*cscale}
Ce2_5 e2_5 vss {cwire*cscale}
Ce2_6 e2_6 vss {cwire*cscale}
Ce2_7 e2_7 vss {cwire*cscale}
Ce2_8 e2_8 vss {cwire*cscale}
Ce2_9 e2_9 vss {cwire*cscale}
Ce2_10 e2_10 vss {cwire*cscale}
Ce2_11 e2_11 vss {cwire*cscale}
Ce2_12 e2_12 vss {cwire*cscale}
Ce2_13 e2_13 vss {cwire*cscale}
Ce2_14 e2_14 vss {cwire*cscale}
Ce2_15 e2_15 vss {cwire*cscale}
Ce2_16 e2_16 vss {cwire*cscale}
Ce2_17 e2_17 vss {cwire*cscale}
Ce2_18 e2_18 vss {cwire*cscale}
Ce2_19 e2_19 vss {cwire*cscale}
Ce2_20 e2_20 vss {cwire*cscale}
Ce2_21 e2_21 vss {cwire*cscale}
Ce2_22 e2_22 vss {cwire*cscale}
Ce2_23 e2_23 vss {cwire*cscale}
Ce1_0 e1_0 vss {cwire*cscale}
Ce1_1 e1_1 vss {cwire*cscale}
Ce1_2 e1_2 vss {cwire*cscale}
Ce1_3 e1_3 vss {cwire*cscale}
Ce1_4 e1_4 vss {cwire*cscale}
Ce1_5 e1_5 vss {cwire*cscale}
Ce1_6 e1_6 vss {cwire*cscale}
Ce1_7 e1_7 vss {cwire*cscale}
Ce1_8 e1_8 vss {cwire*cscale}
Ce1_9 e1_9 vss {cwire*cscale}
Ce1_10 e1_10 vss {cwire*cscale}
Ce1_11 e1_11 vss {cwire*cscale}
Ce1_12 e1_12 vss {cwire*cscale}
Ce1_13 e1_13 vss {cwire*cscale}
Ce1_14 e1_14 vss {cwire*cscale}
Ce1_15 e1_15 vss {cwire*cscale}
Ce1_16 e1_16 vss {cwire*cscale}
Ce1_17 e1_17 vss {cwire*cscale}
Ce1_18 e1_18 vss {cwire*cscale}
Ce1_19 e1_19 vss {cwire*cscale}
Ce1_20 e1_20 vss {cwire*cscale}
Ce1_21 e1_21 vss {cwire*cscale}
Ce1_22 e1_22 vss {cwire*cscale}
Ce1_23 e1_23 vss {cwire*cscale}
Ce0_0 e0_0 vss {cwire*cscale}
Ce0_1 e0_1 vss {cwire*cscale}
Ce0_2 e0_2 vss {cwire*cscale}
Ce0_3 e0_3 vss {cwire*cscale}
Ce0_4 e0_4 vss {cwire*cscale}
Ce0_5 e0_5 vss {cwire*cscale}
Ce0_6 e0_6 vss {cwire*cscale}
Ce0_7 e0_7 vss {cwire*cscale}
Ce0_8 e0_8 vss {cwire*cscale}
Ce0_9 e0_9 vss {cwire*cscale}
Ce0_10 e0_10 vss {cwire*cscale}
Ce0_11 e0_11 vss {cwire*cscale}
Ce0_12 e0_12 vss {cwire*cscale}
Ce0_13 e0_13 vss {cwire*cscale}
Ce0_14 e0_14 vss {cwire*cscale}
Ce0_15 e0_15 vss {cwire*cscale}
Ce0_16 e0_16 vss {cwire*cscale}
Ce0_17 e0_17 vss {cwire*cscale}
Ce0_18 e0_18 vss {cwire*cscale}
Ce0_19 e0_19 vss {cwire*cscale}
Ce0_20 e0_20 vss {cwire*cscale}
Ce0_21 e0_21 vss {cwire*cscale}
Ce0_22 e0_22 vss {cwire*cscale}
Ce0_23 e0_23 vss {cwire*cscale}
Co4_0 o4_0 vss {cwire*cscale}
Co4_1 o4_1 vss {cwire*cscale}
Co4_2 o4_2 vss {cwire*cscale}
Co4_3 o4_3 vss {cwire*cscale}
Co4_4 o4_4 vss {cwire*cscale}
Co4_5 o4_5 vss {cwire*cscale}
Co4_6 o4_6 vss {cwire*cscale}
Co4_7 o4_7 vss {cwire*cscale}
Co4_8 o4_8 vss {cwire*cscale}
Co4_9 o4_9 vss {cwire*cscale}
Co4_10 o4_10 vss {cwire*cscale}
Co4_11 o4_11 vss {cwire*cscale}
Co4_12 o4_12 vss {cwire*cscale}
Co4_13 o4_13 vss {cwire*cscale}
Co4_14 o4_14 vss {cwire*cscale}
Co4_15 o4_15 vss {cwire*cscale}
Co4_16 o4_16 vss {cwire*cscale}
Co4_17 o4_17 vss {cwire*cscale}
Co4_18 o4_18 vss {cwire*cscale}
Co4_19 o4_19 vss {cwire*cscale}
Co4_20 o4_20 vss {cwire*cscale}
Co4_21 o4_21 vss {cwire*cscale}
Co4_22 o4_22 vss {cwire*cscale}
Co4_23 o4_23 vss {cwire*cscale}
Co3_0 o3_0 vss {cwire*cscale}
Co3_1 o3_1 vss {cwire*cscale}
Co3_2 o3_2 vss {cwire*cscale}
Co3_3 o3_3 vss {cwire*cscale}
Co3_4 o3_4 vss {cwire*cscale}
Co3_5 o3_5 vss {cwire*cscale}
Co3_6 o3_6 vss {cwire*cscale}
Co3_7 o3_7 vss {cwire*cscale}
Co3_8 o3_8 vss {cwire*cscale}
Co3_9 o3_9 vss {cwire*cscale}
Co3_10 o3_10 vss {cwire*cscale}
Co3_11 o3_11 vss {cwire*cscale}
Co3_12 o3_12 vss {cwire*cscale}
Co3_13 o3_13 vss {cwire*cscale}
Co3_14 o3_14 vss {cwire*cscale}
Co3_15 o3_15 vss {cwire*cscale}
Co3_16 o3_16 vss {cwire*cscale}
Co3_17 o3_17 vss {cwire*cscale}
Co3_18 o3_18 vss {cwire*cscale}
Co3_19 o3_19 vss {cwire*cscale}
Co3_20 o3_20 vss {cwire*cscale}
Co3_21 o3_21 vss {cwire*cscale}
Co3_22 o3_22 vss {cwire*cscale}
Co3_23 o3_23 vss {cwire*cscale}
Co2_0 o2_0 vss {cwire*cscale}
Co2_1 o2_1 vss {cwire*cscale}
Co2_2 o2_2 vss {cwire*cscale}
Co2_3 o2_3 vss {cwire*cscale}
Co2_4 o2_4 vss {cwire*cscale}
Co2_5 o2_5 vss {cwire*cscale}
Co2_6 o2_6 vss {cwire*cscale}
Co2_7 o2_7 vss {cwire*cscale}
Co2_8 o2_8 vss {cwire*cscale}
Co2_9 o2_9 vss {cwire*cscale}
Co2_10 o2_10 vss {cwire*cscale}
Co2_11 o2_11 vss {cwire*cscale}
Co2_12 o2_12 vss {cwire*cscale}
Co2_13 o2_13 vss {cwire*cscale}
Co2_14 o2_14 vss {cwire*cscale}
Co2_15 o2_15 vss {cwire*cscale}
Co2_16 o2_16 vss {cwire*cscale}
Co2_17 o2_17 vss {cwire*cscale}
Co2_18 o2_18 vss {cwire*cscale}
Co2_19 o2_19 vss {cwire*cscale}
Co2_20 o2_20 vss {cwire*cscale}
Co2_21 o2_21 vss {cwire*cscale}
Co2_22 o2_22 vss {cwire*cscale}
Co2_23 o2_23 vss {cwire*cscale}
Co1_0 o1_0 vss {cwire*cscale}
Co1_1 o1_1 vss {cwire*cscale}
Co1_2 o1_2 vss {cwire*cscale}
Co1_3 o1_3 vss {cwire*cscale}
Co1_4 o1_4 vss {cwire*cscale}
Co1_5 o1_5 vss {cwire*cscale}
Co1_6 o1_6 vss {cwire*cscale}
Co1_7 o1_7 vss {cwire*cscale}
Co1_8 o1_8 vss {cwire*cscale}
Co1_9 o1_9 vss {cwire*cscale}
Co1_10 o1_10 vss {cwire*cscale}
Co1_11 o1_11 vss {cwire*cscale}
Co1_12 o1_12 vss {cwire*cscale}
Co1_13 o1_13 vss {cwire*cscale}
Co1_14 o1_14 vss {cwire*cscale}
Co1_15 o1_15 vss {cwire*cscale}
Co1_16 o1_16 vss {cwire*cscale}
Co1_17 o1_17 vss {cwire*cscale}
Co1_18 o1_18 vss {cwire*cscale}
Co1_19 o1_19 vss {cwire*cscale}
Co1_20 o1_20 vss {cwire*cscale}
Co1_21 o1_21 vss {cwire*cscale}
Co1_22 o1_22 vss {cwire*cscale}
Co1_23 o1_23 vss {cwire*cscale}
Co0_0 o0_0 vss {cwire*cscale}
Co0_1 o0_1 vss {cwire*cscale}
Co0_2 o0_2 vss {cwire*cscale}
Co0_3 o0_3 vss {cwire*cscale}
Co0_4 o0_4 vss {cwire*cscale}
Co0_5 o0_5 vss {cwire*cscale}
Co0_6 o0_6 vss {cwire*cscale}
Co0_7 o0_7 vss {cwire*cscale}
Co0_8 o0_8 vss {cwire*cscale}
Co0_9 o0_9 vss {cwire*cscale}
Co0_10 o0_10 vss {cwire*cscale}
Co0_11 o0_11 vss {cwire*cscale}
Co0_12 o0_12 vss {cwire*cscale}
Co0_13 o0_13 vss {cwire*cscale}
Co0_14 o0_14 vss {cwire*cscale}
Co0_15 o0_15 vss {cwire*cscale}
Co0_16 o0_16 vss {cwire*cscale}
Co0_17 o0_17 vss {cwire*cscale}
Co0_18 o0_18 vss {cwire*cscale}
Co0_19 o0_19 vss {cwire*cscale}
Co0_20 o0_20 vss {cwire*cscale}
Co0_21 o0_21 vss {cwire*cscale}
Co0_22 o0_22 vss {cwire*cscale}
Co0_23 o0_23 vss {cwire*cscale}
.ends rx_h1dac
