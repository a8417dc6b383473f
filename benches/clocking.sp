* Clocking and word order, slicers to words

.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuits/rx_dmx4.sp

* Pin floating stack nodes, whose leakage at -40 C is too small for the operating point
.option rshunt=1e10

* Supplies, one per block
Vslc vdd_slc 0 {vdd}
Vckbuf vdd_ckbuf 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vretime vdd_retime 0 {vdd}
Vdmx vdd_dmx 0 {vdd}
Vdac vdd_dac 0 {vdd}

* Bench clocks, 6 GHz through 50 ohm
Vck_p ck_p_src 0 pulse(0 {vdd} @CLOCK_DELAY@ 15p 15p 68.333p 166.667p)
Vck_n ck_n_src 0 pulse({vdd} 0 @CLOCK_DELAY@ 15p 15p 68.333p 166.667p)
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50

* Divider reset, released inside the high phase of ckdiv
Vrst rst_src 0 pwl(0 {vdd} @RESET_RELEASE@ {vdd} '@RESET_RELEASE@+20p' 0)
Rrst rst_src rst 200

* Slicer input, marker pattern at 12 Gb/s from the summer load resistance
Vin_p in_p_src 0 pwl(@DATA_P@)
Vin_n in_n_src 0 pwl(@DATA_N@)
Rin_p in_p_src in_p 400
Rin_n in_n_src in_n 400

* Threshold DACs at code 64, zero threshold
Xth_even vdd_dac 0 0 0 0 0 0 the_p the_n 0 vdd_dac 0 rx_thdac
Xth_odd vdd_dac 0 0 0 0 0 0 tho_p tho_n 0 vdd_dac 0 rx_thdac
Xth_err vdd_dac 0 0 0 0 0 0 thx_p thx_n 0 vdd_dac 0 rx_thdac

* Slicers, the error slicer with its input reversed
Xslc_even in_p in_n the_p the_n cke d_even d_even_n vdd_slc 0 rx_slicer
Xslc_odd in_p in_n tho_p tho_n cko d_odd d_odd_n vdd_slc 0 rx_slicer
Xslc_err in_n in_p thx_p thx_n cke d_err d_err_n vdd_slc 0 rx_slicer

* Tap gates of the other summer on the data decisions
Ctap_even_p d_even 0 1f
Ctap_even_n d_even_n 0 1f
Ctap_odd_p d_odd 0 1f
Ctap_odd_n d_odd_n 0 1f

* Clock buffer and divider
Xckbuf ck_p ck_n cke cko ckdiv vdd_ckbuf 0 rx_ckbuf
Xdiv ckdiv rst ck3 ck1p5 ck750 vdd_div 0 rx_div

* Retiming onto the odd clock
Xretime_even d_even cko r_even vdd_retime 0 rx_retime
Xretime_err d_err cko r_err vdd_retime 0 rx_retime

* Demultiplexer trees
Xtree_even r_even ck3 ck1p5 w0 w2 w4 w6 vdd_dmx 0 rx_dmx4
Xtree_odd d_odd ck3 ck1p5 w1 w3 w5 w7 vdd_dmx 0 rx_dmx4
Xtree_err r_err ck3 ck1p5 e0 e1 e2 e3 vdd_dmx 0 rx_dmx4

* Word clock and word inputs of the logic
Cck750 ck750 0 2f
Cw0 w0 0 0.5f
Cw1 w1 0 0.5f
Cw2 w2 0 0.5f
Cw3 w3 0 0.5f
Cw4 w4 0 0.5f
Cw5 w5 0 0.5f
Cw6 w6 0 0.5f
Cw7 w7 0 0.5f
Ce0 e0 0 0.5f
Ce1 e1 0 0.5f
Ce2 e2 0 0.5f
Ce3 e3 0 0.5f

.tran 1p @STOP@ 0 1p

.control
save time cke cko ckdiv ck3 ck1p5 ck750 d_even d_odd d_err r_even r_err
+ xtree_even.s0 xtree_even.s1 xtree_odd.s0 xtree_odd.s1 xtree_err.s0 xtree_err.s1
+ w0 w1 w2 w3 w4 w5 w6 w7 e0 e1 e2 e3
+ vslc#branch vckbuf#branch vdiv#branch vretime#branch vdmx#branch
run
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ cke cko ckdiv ck3 ck1p5 ck750 d_even d_odd d_err r_even r_err
+ xtree_even.s0 xtree_even.s1 xtree_odd.s0 xtree_odd.s1 xtree_err.s0 xtree_err.s1
+ w0 w1 w2 w3 w4 w5 w6 w7 e0 e1 e2 e3
+ vslc#branch vckbuf#branch vdiv#branch vretime#branch vdmx#branch
echo tuba-run-complete
.endc
.end
