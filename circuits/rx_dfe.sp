* Half-rate one-tap DFE with the error slicer

.subckt rx_dfe in_p in_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0
+ tre6 tre5 tre4 tre3 tre2 tre1 tre0 tro6 tro5 tro4 tro3 tro2 tro1 tro0
+ trx6 trx5 trx4 trx3 trx2 trx1 trx0 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 nbias
+ d_even d_odd d_err sume_p sume_n sumo_p sumo_n vdd_sum vdd_slc vdd_dac vss

* Summers, each fed back by the other phase's decision
Xsum_even in_p in_n d_odd qo_n cal sume_p sume_n ih1_even nbias vdd_sum vss rx_summer
Xsum_odd in_p in_n d_even qe_n cal sumo_p sumo_n ih1_odd nbias vdd_sum vss rx_summer

* h1 tap current, one code for both phases
Xh1dac h1c4 h1c3 h1c2 h1c1 h1c0 nbias ih1_even ih1_odd vss rx_h1dac

* Slicers
* The error slicer trims on a pair and DAC like the data slicers', so its trim has their step.
* Its level pair has a DAC of its own, offset binary like the trims, so that the level can sit
* at the ones or at the zeros. That DAC sits at the trim DAC's common mode, so one level code
* stays near 7.35 trim codes at every corner. The level pair loads the integration nodes, so
* they take seven fingers of reset, or the slicer remembers its last decision at ss_105c.
Xslc_even sume_p sume_n the_p the_n cke d_even qe_n vdd_slc vss rx_slicer
Xslc_odd sumo_p sumo_n tho_p tho_n cko d_odd qo_n vdd_slc vss rx_slicer
Xslc_err sume_p sume_n thx_p thx_n lvx_p lvx_n cke d_err qx_n vdd_slc vss rx_slicer_lv threshold_fingers=1 level_fingers=5 reset_fingers=7 $ level reach 1.88 times the ones or more at every corner, memory under 0.5 mV

* Threshold DACs, one trim per slicer, and the error slicer's level DAC
Xthdac_even tre6 tre5 tre4 tre3 tre2 tre1 tre0 the_p the_n nbias vdd_dac vss rx_thdac
Xthdac_odd tro6 tro5 tro4 tro3 tro2 tro1 tro0 tho_p tho_n nbias vdd_dac vss rx_thdac
Xthdac_err trx6 trx5 trx4 trx3 trx2 trx1 trx0 thx_p thx_n nbias vdd_dac vss rx_thdac
Xlvdac_err lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 lvx_p lvx_n nbias vdd_dac vss rx_thdac pull_up=32.3k pull_down=2.5meg ladder=0.25 switches=4 hold=200f $ quarter ladder and pull-up alone: 0.71 vdd at mid code like the trims, 6.2 mV a code; 200 fF hold the kickback

.ends rx_dfe
