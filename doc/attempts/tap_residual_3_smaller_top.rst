tap_residual, third attempt: smaller top mirror devices
=======================================================

Change
   A quarter of the fins in the top device of each stack, with Re at 0.8 times to keep the
   current, to cut the capacitance on the mirror drains.

Result
   ff_m40c falls to 7.9 mV and ss_105c to 6.1 mV. The smaller device needs more gate drive, so
   at tt_25c it runs with 30 to 70 mV across it and the inner nodes follow ih1 again, and
   tt_25c and ss_m40c got worse. It also matches worse: the step spread at tt_25c rises from
   0.06 to 0.14 LSB, and h1_step reaches 5.65 mV at ss_105c, over its row. Summer bench,
   schematic, each run a folder under ``build/tap/``:

   ========  ========  =======  ========  =====================
   Corner    Residual  h1 top   h1 step   Run
   ========  ========  =======  ========  =====================
   tt_25c    15.46 mV  112.3    4.804     att3_smalltop_tt_25c
   ss_105c   6.14 mV   111.1    5.651     att3_smalltop_ss_105c
   ss_m40c   15.74 mV  109.4    4.795     att3_smalltop_ss_m40c
   ff_m40c   7.95 mV   91.7     4.129     att3_smalltop_ff_m40c
   ========  ========  =======  ========  =====================

Analysis
   A fix needs a saturated cascode between the tap pair and the stacks, with its gate below
   vdd, and rx_h1dac has no pin for such a bias (nbias, at 0.40 V, sits too low). It also needs
   headroom that is not there: the stacks want about 0.18 V across Re and about 0.1 V across
   the mirror pair, more than the 0.26 V that ih1 falls to at tt_25c. rx_h1dac was left as it
   was, and the row stands unmet with its best figure.
