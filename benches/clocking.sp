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
Vsum vdd_sum 0 {vdd}

* Bench clocks, 6 GHz through 50 ohm
Vck_p ck_p_src 0 pulse(0 {vdd} @CLOCK_DELAY@ 15p 15p 68.333p 166.667p)
Vck_n ck_n_src 0 pulse({vdd} 0 @CLOCK_DELAY@ 15p 15p 68.333p 166.667p)
Rck_p ck_p_src ck_p 50
Rck_n ck_n_src ck_n 50

* Divider reset, released before the first rising edge of ckdiv
Vrst rst_src 0 pwl(0 {vdd} @RESET_RELEASE@ {vdd} '@RESET_RELEASE@+20p' 0)
Rrst rst_src rst 200

* Slicer input, marker pattern at 12 Gb/s from the summer load resistance; behavioural
* sources set no breakpoint at each bit, which would cut the time step there
Bin_p in_p_src 0 V=pwl(time, @DATA_P@)
Bin_n in_n_src 0 V=pwl(time, @DATA_N@)
Rin_p in_p_src in_p 400
Rin_n in_n_src in_n 400

* Error slicer input, the same bits reversed and centred on its threshold at the level code
* (@ERROR_THRESHOLD@), so that each error decision is the complement of the data decision.
* Decisions above the threshold are all 5 mV ones, because at the ones the summer output
* is near the supply. The source is the summer's load resistance, as in the search.
Berr_p err_p_src 0 V=pwl(time, @ERROR_P@)
Berr_n err_n_src 0 V=pwl(time, @ERROR_N@)
Rerr_p err_p_src err_p {600*rscale}
Rerr_n err_n_src err_n {600*rscale}

* Trim DACs at code 64, zero threshold, and the error slicer's level DAC at the level code
Xth_even vdd_dac 0 0 0 0 0 0 the_p the_n 0 vdd_dac 0 rx_thdac @TRIM_DAC_EVEN@
Xth_odd vdd_dac 0 0 0 0 0 0 tho_p tho_n 0 vdd_dac 0 rx_thdac @TRIM_DAC_ODD@
Xth_err vdd_dac 0 0 0 0 0 0 thx_p thx_n 0 vdd_dac 0 rx_thdac @TRIM_DAC_ERR@
Xlv_err @LEVEL_PINS@ lvx_p lvx_n 0 vdd_dac 0 rx_thdac @LEVEL_DAC@

* Slicers as rx_dfe places them
Xslc_even in_p in_n the_p the_n cke d_even d_even_n vdd_slc 0 rx_slicer @SLICER_EVEN@
Xslc_odd in_p in_n tho_p tho_n cko d_odd d_odd_n vdd_slc 0 rx_slicer @SLICER_ODD@
Xslc_err err_p err_n thx_p thx_n lvx_p lvx_n cke d_err d_err_n vdd_slc 0 rx_slicer_lv @SLICER_ERR@

* Summers whose tap gates the data decisions drive, wired as in rx_dfe, inputs at rest and
* the tap current at the top h1 code
Ibias vdd_sum ibias 100u
Xbias ibias nbias vcm vdd_sum 0 rx_bias
Vsum_in sum_in 0 0.5
Xsum_even sum_in sum_in d_odd d_odd_n 0 sume_p sume_n ih1_even nbias vdd_sum 0 rx_summer
Xsum_odd sum_in sum_in d_even d_even_n 0 sumo_p sumo_n ih1_odd nbias vdd_sum 0 rx_summer
Xh1dac @H1_CODE@ nbias ih1_even ih1_odd 0 rx_h1dac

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

* Word capture flip-flops of rx_ctrl, ideal capacitors for their Liberty pin capacitances
* because the standard cells have no transistor model here
@LIBERTY_NOTE@
* Each bit drives the D pins of DFFHQNx1_ASAP7_75t_R and DFFLQNx1_ASAP7_75t_R,
* asap7sc7p5t_SEQ_RVT_{TT,SS,FF}_nldm_220123.lib: TT 0.559 + 0.558 fF, SS 0.525 + 0.524 fF, FF 0.621 + 0.621 fF
Cw0 w0 0 @C_WORD@
Cw1 w1 0 @C_WORD@
Cw2 w2 0 @C_WORD@
Cw3 w3 0 @C_WORD@
Cw4 w4 0 @C_WORD@
Cw5 w5 0 @C_WORD@
Cw6 w6 0 @C_WORD@
Cw7 w7 0 @C_WORD@
Ce0 e0 0 @C_WORD@
Ce1 e1 0 @C_WORD@
Ce2 e2 0 @C_WORD@
Ce3 e3 0 @C_WORD@

* ck750 drives the CLK pins of the 24 capture flip-flops and the A pin of BUFx4_ASAP7_75t_R, taken as
* the root of the clock tree that serves the rest of rx_ctrl (asap7sc7p5t_INVBUF_RVT_{TT,SS,FF}_nldm_220122.lib.gz):
* TT 12 x 0.475 + 12 x 0.481 + 0.539 fF, SS 12 x 0.447 + 12 x 0.455 + 0.511 fF, FF 12 x 0.522 + 12 x 0.523 + 0.582 fF
Cck750 ck750 0 @C_CK750@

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
