# rx_ctrl constraints
# ASAP7 Liberty units: ps and fF

current_design rx_ctrl

# Word clock, its period written out because the flow reads it from this line for synthesis
create_clock -name ck750 -period 1333.4 [get_ports clk_i]
set period 1333.4
set half_period [expr {$period / 2}]

# The tree is propagated once it is built; before that the clock is ideal
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ck750 slew at clk_i, slew_ck750 of the clocking bench (CI run of 559ffd1):
# rise 106.3 and fall 80.8 at ss_105c, rise 55.5 and fall 47.8 at ff_m40c
set_input_transition -max -rise 106.3 [get_ports clk_i]
set_input_transition -max -fall 80.8 [get_ports clk_i]
set_input_transition -min -rise 55.5 [get_ports clk_i]
set_input_transition -min -fall 47.8 [get_ports clk_i]

# On-chip variation, 5 % early and late on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Demux words
# word_i and err_i come from the demux on ck1p5 and change once every half period. The
# clocking bench (CI run of 559ffd1) measures them at rx_ctrl's pins against ck750: setup_gap
# is a word's last change before the ck750 edge that captures it, hold_gap the next word's
# first change after that edge. A word changes after the ck750 edge ahead of its capturing
# one, at most half_period - setup_gap later, and at least the hold_gap of the capture on
# that earlier edge. Each bound is the worse of ss_105c and ff_m40c.
set demux_inputs [get_ports {word_i[*] err_i[*]}]

# After a rising edge, captured on the falling edge
# max: setup_gap_word_fall 352.1 at ff_m40c (365.1 at ss_105c)
# min: hold_gap_word_rise 280.1 at ss_105c (306.3 at ff_m40c)
set_input_delay -clock ck750 -max [expr {$half_period - 352.1}] $demux_inputs
set_input_delay -clock ck750 -min 280.1 $demux_inputs

# After a falling edge, captured on the rising edge
# max: setup_gap_word_rise 361.0 at ff_m40c (387.4 at ss_105c)
# min: hold_gap_word_fall 287.2 at ss_105c (308.4 at ff_m40c)
set_input_delay -clock ck750 -clock_fall -add_delay -max [expr {$half_period - 361.0}] $demux_inputs
set_input_delay -clock ck750 -clock_fall -add_delay -min 287.2 $demux_inputs

# Word slews, slew_word of the clocking bench: rise 65.0 and fall 49.2 at ss_105c,
# rise 31.6 and fall 26.5 at ff_m40c
set_input_transition -max -rise 65.0 $demux_inputs
set_input_transition -max -fall 49.2 $demux_inputs
set_input_transition -min -rise 31.6 $demux_inputs
set_input_transition -min -fall 26.5 $demux_inputs

# Register bus from the core's registers on ck750, which take 40 % of the period for their
# clock-to-output and wiring and at least 5 %, driven through a BUFx2 as the core's outputs are
set register_inputs [get_ports {reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set_input_delay -clock ck750 -max [expr {0.4 * $period}] $register_inputs
set_input_delay -clock ck750 -min [expr {0.05 * $period}] $register_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $register_inputs

# Register read data and status to the core's registers on ck750, which take 40 % of the period
# for wiring and setup
set status_outputs [get_ports {reg_rdata_o[*] done_o fail_o fail_state_o[*] prbs_errors_o[*] rx_word_o[*]}]
set_output_delay -clock ck750 -max [expr {0.4 * $period}] $status_outputs
set_output_delay -clock ck750 -min 0 $status_outputs
# A few gates and 20 um of wire in the core
set_load 4.0 $status_outputs

# Analog code pins
# Each code must reach its DAC and settle before the next word is decided. Half a word clock
# is left to the DAC after the code leaves the pin, far more than the tens of ps that the CTLE
# bank's and the h1 DAC's switches take; the threshold ladders take several word clocks
# whatever the budget, and the trim search waits for them after each step.
set code_outputs [get_ports {boost_o[*] h1_o[*] thr_even_o[*] thr_odd_o[*] thr_err_o[*] level_o[*] cal_o}]
set_output_delay -clock ck750 -max $half_period $code_outputs
set_output_delay -clock ck750 -min 0 $code_outputs

# Code pin loads: the gates of circuits/*.sp (wired as in rx_lane.sp) times the gate charge a
# fin that flow/code_load.sp measures (python3 -m tools.spice flow/code_load.sp --corner C),
# at ff_m40c, the largest of ss_105c, ss_m40c, tt_25c and ff_m40c: 56.2 aF an nfet switch
# fin, 37.6 aF a pfet switch fin, 136.3 aF an inverter's fin pair.
# Every pin adds 20 fF of wire, about 100 um of M4 at 0.19 fF/um (setRC.tcl), from the block
# edge to the slice's DACs.
set code_wire 20.0
set nfet_fin 0.0562
set pfet_fin 0.0376
set inverter_fin 0.1363

# boost_o: one switch a bit in each of the two rx_ctle stages, 96, 48, 24 and 12 fins
foreach {bit fins} {3 96 2 48 1 24 0 12} {
  set_load [expr {$code_wire + 2 * $fins * $nfet_fin}] [get_ports "boost_o\[$bit\]"]
}

# h1_o: one switch a bit on each rx_h1dac output, 16, 8, 4, 2 and 1 fins
foreach {bit fins} {4 16 3 8 2 4 1 2 0 1} {
  set_load [expr {$code_wire + 2 * $fins * $nfet_fin}] [get_ports "h1_o\[$bit\]"]
}

# thr_*_o and level_o: one rx_thdac code inverter a bit, 8 fins each side; the level DAC is an
# rx_thdac like the trims
set_load [expr {$code_wire + 8 * $inverter_fin}] [get_ports {thr_even_o[*] thr_odd_o[*] thr_err_o[*] level_o[*]}]

# cal_o: in each rx_summer, two 16-fin pfet input switches and a 1-fin inverter
set_load [expr {$code_wire + 2 * (32 * $pfet_fin + $inverter_fin)}] [get_ports cal_o]

# Reset
# rst_ni is asynchronous: it only reaches rx_ctrl_sync's two flops, which release the
# block's reset on ck750. Its wire is bounded to one period, with no hold check.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports rst_ni]
set_max_delay -ignore_clock_latency -from [get_ports rst_ni] $period
# An asynchronous assertion has no hold requirement
set_false_path -hold -from [get_ports rst_ni]
