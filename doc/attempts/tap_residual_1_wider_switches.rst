tap_residual, first attempt: wider code switches
================================================

Change
   rx_h1dac's code switches at four fins per LSB, so that the mirror drains follow ih1 faster.

Result
   The switches' capacitance hangs on ih1 behind the tap device's source, and the residual
   grew. Summer bench, schematic, each run a folder under ``build/tap/``:

   ========  ========  =======  ========  ================
   Corner    Residual  h1 top   h1 step   Run
   ========  ========  =======  ========  ================
   tt_25c    23.44 mV  108.8    4.058     att1_sw4_tt_25c
   ff_m40c   27.20 mV  87.2     3.346     att1_sw4_ff_m40c
   ========  ========  =======  ========  ================

   Without the change the bench read 14.24 mV at tt_25c and 21.88 mV at ff_m40c, against the
   row's 1 mV. rx_h1dac was left as it was. The cause and the other attempts are in the design
   notes (summers and h1 DAC, tap residual from the data on ih1).
