Circuit conventions
===================

Every block of the receiver is one hand-written SPICE subcircuit in one file under
``circuits/``. The rules below let the blocks be swapped in and out of the lane one at a
time and let every bench run them at every corner.

Devices
-------

Devices are ASAP7 BSIM-CMG FinFETs (``nmos_lvt`` and ``pmos_lvt``), loaded by ngspice
through OSDI. Instance names start with ``N``, the length is ``l=20n`` and the size is
``nfin``. The bulk of an NMOS goes to ``vss`` and that of a PMOS to ``vdd``.

Every device carries its junctions, so that drain and source capacitance is simulated.
Each subcircuit declares the junction of one fin (27 nm fin pitch by 44 nm of diffusion)
and scales it by the fin count of the device::

    .param ja=1.2e-15 jp=1.4e-7
    N1 out in tail vss nmos_lvt l=20n nfin=16 asej={16*ja} adej={16*ja} psej={16*jp} pdej={16*jp} $ reason

Passives
--------

The kit has no resistors, capacitors or inductors, so these are ideal elements with a
stated spread. Every value is written with its corner parameter:

================  =====================================================
Element           Written as
================  =====================================================
Resistor          ``{50*rscale}``
Capacitor         ``{80f*cscale}``
Inductor          ``{0.5n*lscale}`` in series with its Q = 10 loss,
                  ``{2*3.14159265*6e9*0.5n*lscale/10}`` ohm
Wire load         ``{cwire*cscale}`` from every local net to ``vss``
================  =====================================================

A block puts the wire load on each of its internal nets and on each of its outputs. Its
inputs get none, because the driving block has already placed one there.

Ports
-----

Buses are written bit by bit, most significant bit first (``boost3 boost2 boost1
boost0``). A code pin is a DC level at 0 or ``vdd``; in the lane it is driven by a DC
source that stands for an output of rx_ctrl.

============  ================================================================
Block         Ports
============  ================================================================
rx_term       pad_p pad_n in_p in_n vcm vss
rx_ctle       in_p in_n out_p out_n boost3 boost2 boost1 boost0 nbias vdd vss
rx_summer     in_p in_n fb_p fb_n cal out_p out_n ih1 nbias vdd vss
rx_h1dac      code4 code3 code2 code1 code0 ibias_in ih1_even ih1_odd vss
rx_slicer     in_p in_n th_p th_n clk q_p q_n vdd vss
rx_thdac      code6 code5 code4 code3 code2 code1 code0 th_p th_n nbias vdd vss
rx_ckbuf      ck_p ck_n cke cko ckdiv vdd vss
rx_div        ck rst ck3 ck1p5 ck750 vdd vss
rx_retime     d ck q vdd vss
rx_dmx2       d ck q0 q1 vdd vss
rx_bias       ibias nbias vcm vdd vss
============  ================================================================

The parents are built from these leaves only:

============  ================================================================
Parent        Ports
============  ================================================================
rx_dfe        in_p in_n cke cko cal h1c4 h1c3 h1c2 h1c1 h1c0
              tre6 .. tre0 tro6 .. tro0 trx6 .. trx0 nbias
              d_even d_odd d_err sume_p sume_n sumo_p sumo_n
              vdd_sum vdd_slc vdd_dac vss
rx_dmx4       d ck3 ck1p5 q0 q1 q2 q3 vdd vss
rx_lane       see ``circuits/rx_lane.sp``
============  ================================================================

A parent file holds only its own subcircuit. The leaves reach a deck through the netlist
that sign-off writes (``$SIGNOFF_NETLIST``) or, outside sign-off, through
``tools/spice.py``, which concatenates ``circuits/``.

Bias
----

rx_bias takes the bench's bias current (100 uA into ``ibias``) through a diode-connected
``nmos_lvt`` of 10 fins, so ``nbias`` is the gate voltage of a device carrying 10 uA per
fin at the typical corner. Every tail and DAC unit is a mirror device on ``nbias``. A block
bench makes ``nbias`` the same way, from an ideal 100 uA source into a 10-fin diode.
rx_h1dac takes ``nbias`` on its ``ibias_in`` pin.

Signal levels and polarity
--------------------------

The data path is differential CML with NMOS input pairs. Common modes and swings are
chosen so that each stage drives the next with headroom at 0.665 V:

============================  ============================================
Net                           Common mode and swing
============================  ============================================
Termination centre (vcm)      set by rx_bias for the CTLE input pair
CTLE and summer outputs       0.45 to 0.55 V, up to 0.3 V peak differential
Slicer input range            works from 0.40 to 0.60 V common mode
Clocks and decisions          full swing CMOS, 0 to vdd
============================  ============================================

Positive differential input gives a positive output at every stage: ``out_p - out_n``
follows ``in_p - in_n`` and a slicer sets ``q_p`` high when ``in_p - in_n`` is above its
threshold. A StrongARM slicer resets while its clock is low, evaluates on the rising edge
and holds its decision in the SR latch for a whole clock period.

In a summer, ``fb_p`` high means that the previous decision was a one. The tap then
subtracts h1 from ``out_p - out_n``, which cancels a positive post-cursor.

Simulation
----------

Decks run on one thread with ``tools/spice.py``, which writes the corner header and the
ngspice start-up file into the run folder and fails a run whose log shows an error or
lacks its end marker (ASAP7 runs can stop early with exit code 0). A deck ends its
control block with ``echo tuba-run-complete``. A time step of 1 ps or less is used for
transients.
