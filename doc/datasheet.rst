tuba-port datasheet
===================

tuba-port is a 12 Gb/s NRZ receiver slice for switch and retimer ports. It runs from the pads
to 8-bit words at 1.5 GHz, which rx_ctrl registers two at a time into 16-bit words at
750 MHz. It is a pre-layout design on the predictive ASAP7 FinFET models at 0.7 V, with the
supply 5 % either way and -40 to 105 C. Every figure below is from a schematic simulation in
ngspice unless it says otherwise. Nothing is drawn yet.

Shunt-series peaking at 0.7 V
-----------------------------

Each CTLE stage carries a shunt-series peaked load on each side: vdd, L2 and RD to the drain
(node capacitance C1), then L1 from the drain to the output (node capacitance C2), with
L1 = RD^2 C2, L2 = L1/2 and C1 near C2. The technique comes from a 10 Gb/s optical receiver
front end in 0.18 um CMOS (Transimpedance Amplifier Design using 0.18 um CMOS Technology,
section 5.2.2). Moving it to this receiver changed four things:

* The input is a voltage from a 100 ohm line, not a photodiode current. The stage is a
  source-degenerated differential pair whose boost comes from switched capacitors across the
  sources, and the peaked load extends the bandwidth that the boost needs at 6 GHz.
* The original stage had a 2.8 V cascode. At 0.7 V there is room for one device and a tail,
  so the load drops only 0.2 V (RD = 170 ohm at 1.18 mA) and the output common mode sits near
  0.5 V for the next pair.
* The original was pseudo-differential. Here each stage is fully differential with one tail
  per side and the degeneration resistor between the sources, so the common mode sees no
  degeneration bypass and the differential gain sets the boost.
* Spiral inductors are replaced by ideal inductors with a series resistance for Q = 10 at
  6 GHz and a spread of 15 % either way (lscale 0.85, 1.0 and 1.15), which is swept at every
  corner. The original design fell short where its inductors came out smaller than modelled
  and the amplifier oscillated near 14 GHz (same document, section 5.5), so the spread is
  part of every lane run.

In the front end's design runs ASAP7 gate capacitance came to about 0.03 fF per fin before
layout, so the next stage alone gives far less than C1 at the output. 10 fF is placed at each
CTLE output to hold C1 near C2. The chosen values are RD = 170 ohm, L1 = 0.5 nH and
L2 = 0.25 nH, and the design estimates in ``circuits/rx_ctle.sp`` put C2 near 17 fF and C1
near 24 fF.
``make budget`` compares the peaking gains on ideal RC loads (model arithmetic, not a
simulation).

Lane ports
----------

================================  ==========================================================
Port                              Function
================================  ==========================================================
pad_p, pad_n                      differential input, AC coupled by the channel
ck_p, ck_n                        6 GHz complementary clocks, full swing
ibias                             100 uA bias current from the bench
rst                               divider reset, active high
cal                               shorts the summer inputs for offset calibration
boost3..boost0                    CTLE code, both stages
h1c4..h1c0                        h1 tap code
tre6..tre0, tro6..tro0            even and odd slicer threshold codes, 64 is zero
trx6..trx0                        error slicer threshold (trim plus data level)
word0..word7                      8-bit word at 1.5 GHz, word0 the earliest bit
err0..err3                        error decisions, err[j] belongs to word[2j]
ck1p5, ck750                      word clock and the logic's clock
vdd_ctle .. vdd_bias, vss         one supply for each kind of block, so energy is counted
                                  block by block
================================  ==========================================================

Blocks
------

=============  ===========================================================================
Block          Design
=============  ===========================================================================
rx_term        120 fF at the pad, 0.5 nH series peaking, 80 fF and 2 x 50 ohm to vcm
rx_ctle        degenerated CML, 320-fin pair, Rs = 360 ohm, 4-bit bank of 30 to 240 fF
rx_summer      40-fin pair into 600 ohm loads, 20-fin h1 tap pair, cal transmission gate
rx_h1dac       5-bit binary sink, degenerated two-device cells, one per bit and output
rx_slicer      StrongARM with a crossed threshold pair and direct output drivers
rx_thdac       7-bit offset-binary threshold DAC, code 64 gives zero
rx_ckbuf       two inverters per phase, a third branch for the divider
rx_div         three divide-by-2 stages with reset
rx_retime      flip-flop on cko for the even and error decisions
rx_dmx2        1:2 demux, both outputs update on the rising edge
rx_bias        10-fin diode for nbias, resistive divider for vcm
=============  ===========================================================================

Results
-------

The lane figures come from one ``signoff run signoff/tuba.toml``, which runs
``benches/lane.py`` at every corner and inductor spread. Each run simulates 220 bits of
PRBS-7 from the transmitter through the channel and compares 128 of them, so it proves no low
error rate. They are schematic figures. The codes and sampling phase are set by hand and the
lane has no mismatch yet.

==========  ======  ==========  ===========  ==========  ===========
Corner      lscale  Errors      Eye (mV)     Eye (UI)    pJ/bit
==========  ======  ==========  ===========  ==========  ===========
tt_25c      0.85    0 of 128    265          0.91        0.375
tt_25c      1.0     0 of 128    265          0.91        0.375
tt_25c      1.15    0 of 128    264          0.91        0.375
ss_105c     0.85    0 of 128    184          0.90        0.318
ss_105c     1.0     0 of 128    182          0.90        0.318
ss_105c     1.15    0 of 128    180          0.90        0.318
ss_m40c     0.85    0 of 128    325          0.90        0.314
ss_m40c     1.0     0 of 128    323          0.90        0.314
ss_m40c     1.15    0 of 128    321          0.91        0.314
ff_m40c     0.85    0 of 128    259          0.92        0.420
ff_m40c     1.0     0 of 128    228          0.92        0.419
ff_m40c     1.15    0 of 128    191          0.90        0.418
==========  ======  ==========  ===========  ==========  ===========

The eye is the inner eye at the DFE summer outputs, differential, the worse of the two
phases. Energy at tt_25c, lscale 1.0, from each block's own supply source:

============================  =========  ===========
Block                         Current    pJ/bit
============================  =========  ===========
CTLE, two stages              4.67 mA    0.272
Summers and h1 DAC            1.21 mA    0.071
Slicers, three                0.215 mA   0.013
Bias (with ibias at vdd)      0.120 mA   0.007
Clock buffers                 0.086 mA   0.005
Demux, three trees            0.050 mA   0.003
Divider                       0.030 mA   0.002
Threshold DACs, three         0.023 mA   0.001
Retiming flip-flops           0.016 mA   0.001
Sum                                      0.375
============================  =========  ===========

The clocking bench (``make clocking``, and ``make clocking-corners`` in CI) checks the word order with 5 mV and 200 mV slicer
inputs and prints the setup and hold margin at every level of the retiming and demux tree.
These are its figures at tt_25c (schematic, 56 bits, one run):

==========================  ==========  =========
Level                       Setup (ps)  Hold (ps)
==========================  ==========  =========
rx_retime on cko            51.2        104.0
first rx_dmx2 on ck3        75.8        62.5
second rx_dmx2 on ck1p5     187.6       135.3
word sampled on ck750       340.6       315.7
==========================  ==========  =========

The slicer's clock-to-Q in that run is 29.8 ps with 5 mV and 22.3 ps with 200 mV.

Not yet measured
----------------

Return loss, CTLE boost and ringing, slicer offset after trim, the h1 range and step, the
model's training and its agreement with the transistors, the logic and its flow, and every
margin at twice the wire load have no bench yet. They stand in ``signoff/pending``.

Open points
-----------

These were seen in the block design runs and are not yet closed. None of them stops the lane
at any corner, and none is a row of the specification by itself.

* The slicer's clock-to-Q with a 5 mV input is 37.9 ps at ss_m40c and 40.9 ps at ss_105c,
  against 37 ps in the h1 loop budget. The clocking bench measures 29.8 ps at tt_25c.
* The threshold DAC's input-referred step follows the slicer's input common mode (code 96
  gives 116 mV at 0.40 V and 43 mV at 0.60 V at tt_25c), because the threshold pair runs at
  a different overdrive from the input pair. Trim and level adaptation absorb it, so the model
  must take it at the summer's real common mode.
* A code change on the threshold DAC settles with a time constant of about 1.9 ns, so
  calibration must wait about 7 word clocks after each step.
* The CTLE output swing through the channel exceeds the 0.3 V peak differential of the
  conventions, and the summers compress. The CTLE offset is not yet analysed against its
  3 mV budget.
* The h1 tap residual one UI after the slicer clock is 1.19 mV at ff_m40c at the top code,
  just over the 1 mV budget.
* The word outputs of the second demux level hold dynamically for 333 ps; the real rx_ctrl
  load has not been checked. ck3, ck1p5 and ck750 rest high while rst is asserted.
* The clock buffers spend 0.005 pJ/bit against a 0.20 pJ/bit budget, so their drive has
  room to grow if the slicer clock edges need it.
