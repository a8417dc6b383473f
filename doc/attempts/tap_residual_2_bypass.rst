tap_residual, second attempt: bypass capacitors on the degeneration nodes
=========================================================================

Change
   100 fF per LSB from every source resistor's top to vss (3.1 pF an output), to hold the
   inner stack nodes while ih1 moves.

Result
   The residual nearly halves at tt_25c. At ff_m40c the mirrors are saturated, the inner nodes
   hardly move and the mirror drains alone leave 19.9 mV. Re times the added capacitance is
   2.95 ns, which could hold a code change longer than the four bits that the
   characterisation's DFE run allows it. Summer bench, schematic, each run a folder under ``build/tap/``:

   ========  ========  =======  ========  ===================
   Corner    Residual  h1 top   h1 step   Run
   ========  ========  =======  ========  ===================
   tt_25c    8.19 mV   106.9    4.014     att2_bypass_tt_25c
   ff_m40c   19.92 mV  87.1     3.341     att2_bypass_ff_m40c
   ========  ========  =======  ========  ===================

   8.19 mV at tt_25c is the best figure of the three attempts, against the row's 1 mV.
   rx_h1dac was left as it was.
