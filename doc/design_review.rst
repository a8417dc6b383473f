Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had taken no part in it
and were given only the requirements and the plan. Each worked concrete cases by hand
calculation and short Python arithmetic (headroom, range, stability and start-up at the
worst corner, the logic's sequences, the CPU time of the longest run) and reported only
faults that they could show with a failing case. No circuit was simulated in the review.
The plan and the locked limits were then fixed, and no requirement was eased.

The last column names what covers each finding in this release. An item that is not met
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The operating point charges the 100 nF coupling capacitors to the first PRBS level.
       With a 10 us time constant the charge stays for the whole run and shifts the pads by
       about 400 mV, so about half the ones fail.
     - Blocks the lane
     - The bench transmitter holds zero differential through the operating point and
       starts the pattern after it.
     - The lane prints ``pad_diff_mean_mv`` and fails when it is more than 5 mV from the
       PRBS-7 mean. ``tests/test_pad.py`` starts a short deck on a one without the hold
       and requires that check to fail.
   * - 2
     - Trim codes found on a block deck do not fit the lane, because ngspice draws
       mismatch in netlist order. The residual has a sigma of 17 mV and exceeds a 15 mV
       half eye at the slow corners 38 % of the time. cal leaves the CTLE offset
       untrimmed.
     - Misses the PRBS row at the slow corners
     - The first lane runs without mismatch. Later the lane and its characterisation share
       one per-device draw written by name, the model carries an offset for each slicer
       path, and the CTLE keeps its offset under 3 mV at the summer input.
     - The sign-off lane and model benches share one draw (seed 7) written by device name
       into an include file for every deck of the run, and the model carries the slicers'
       and summers' offsets. Before each PRBS run the lane checks each slicer's residual with
       the model's trims at the trained h1 code (``benches/residual.py``) and the row
       ``lane_residual`` holds the data slicers at 12 mV at every corner and spread;
       ``tests/test_residual.py`` shows that swapped even and odd trims fail it. The offset
       bench prints the CTLE's offset over 20 seeds: 17 to 26 mV, 3 sigma, over the 3 mV
       budget, which stands in ``signoff/pending``.
   * - 3
     - The first demux stage samples on a race. Even decisions change 37 ps after the
       clock and odd ones 120 ps after, so a ck3 edge between them pairs bit 2m with bit
       2m-1. The divider delay is the same size as the window.
     - Blocks the lane
     - rx_retime moves the even and error decisions to the odd clock, ck3 and ck1p5 edges
       sit in the middle of their windows, and rx_dmx2 updates both outputs on one edge.
     - The clocking bench checks the word order and prints setup and hold margins at every
       level, with 5 mV and 200 mV slicer inputs. ``make test`` runs it at every corner
       (``make clocking-corners``) and fails on a wrong order or a negative margin.
   * - 4
     - The h1 sign is first exercised by the whole lane. A swapped feedback pair passes
       every block row and adds 80 mV of ISI that only shows as bit errors after four CPU
       minutes.
     - Blocks the lane
     - rx_dfe holds both summers, the slicers, the DAC and the crossed wiring, and serves
       both the lane and the summer bench. h1 is reported signed.
     - The summer bench (``benches/summer.py``, sign-off bench summer) measures h1 through
       rx_dfe at every corner, and the planted patch ``fault_h1_sign``, which swaps one
       summer's ``fb_p`` and ``fb_n``, must fail ``h1_top`` at every corner (h1 reads
       -108 mV at tt_25c).
   * - 5
     - Offset calibration is blind when h1 is not zero. With h1 overridden to 40 mV and
       cal asserted, the slicers lock to constants and the trims end 40 mV off.
     - Blocks the lane in that mode
     - The sequencer forces the h1 and level codes to zero during calibration whatever the
       overrides say.
     - The logic bench (``benches/logic.py``, sign-off bench logic) overrides h1 to the codes
       nearest 40 mV and 80 mV before calibration and retrains after a completed training,
       and requires trims within 1 LSB of the plain run each time.
   * - 6
     - A transient with no input cannot show ringing, because ngspice devices are silent.
       At ff with L at 1.15 and C at 0.9 the two stages overshoot 40 to 49 %.
     - Risk to the lane at ff
     - Kick the stages with a 10 mV differential step and a 20 mV supply step through
       real source impedances at every corner and spread, and print ``ring_ratio``.
     - The input and ctle benches kick the stages at every corner and spread and print
       ``ring_ratio``; the project's rows ``ring_ratio_input`` and ``ring_ratio_ctle`` hold
       it at 0.25. The first ctle bench read 1.82, which two damping resistors across L1 and
       1 pF on nbias in each stage mended. ``tests/test_fault_ring.py`` applies two planted
       patches to a copy and runs the ctle bench at ff_m40c with lscale 1.15: the damping
       resistors left out read 0.61 and fail the row, and L1 on the wrong capacitance reads
       0.17, a listed miss.
   * - 7
     - ``training_time`` can pass on a failed training, because a settle count still
       reads under 20,000 after a time-out.
     - False pass
     - The model bench prints ``trained`` = 1 only when the sequencer reached done with a
       clean PRBS check, and the row ``training_done`` holds it.
     - The model bench (``benches/model.py``, sign-off bench model) prints ``trained`` from
       the testbench's done flag, rx_ctrl's PRBS count and a check of its own, at every
       corner and spread. The logic bench's unreachable channel must end in fail, and the
       planted patch ``fault_model_row`` must fail ``training_done`` at every corner.
   * - 8
     - Without mismatch every binary h1 step equals one LSB, so the step row passes by
       construction. With 4-fin units the 15 to 16 step exceeds 5 mV in about 22 % of
       DACs.
     - False pass
     - The summer bench runs over fixed mismatch seeds and reports the worst step over
       seeds and both outputs. Units are sized for a step sigma of 0.2 LSB.
     - The summer bench over 20 fixed seeds at every corner prints the worst step over
       seeds and both outputs, and its step spread in LSB (0.06 to 0.14).
   * - 9
     - Even and odd h1 differ and the single error slicer sees only the even phase. Three
       sigma of the difference at 80 mV is 8 mV for 124-fin outputs.
     - Degrades margin
     - Matched, degenerated DAC outputs, so that three sigma of the difference stays under
       half a step.
     - The summer bench prints ``h1_even_odd_mv`` and its 3 sigma at every corner: 3 sigma
       is 1.4 mV at tt_25c, but 3.1 mV at ss_105c and 2.3 mV at ss_m40c against half a step
       of about 1.7 mV, an open point of the datasheet.
   * - 10
     - The h1 loop residual is in neither the eye budget nor the model. With 45 ps fixed
       and a 10 ps time constant the tap settles 3.8 tau and leaves 3.5 mV per side.
     - Misses model agreement at the slow corners
     - Summer time constant of 7.5 ps or less, and a model with a one-pole summer for the
       main and tap paths.
     - The model carries a one-pole summer, the tap's time constant and the decision instant,
       all characterised in every run, and ``model_agreement`` holds at every corner and
       spread in the sign-off lane. The summer bench prints ``tap_residual_mv``, held by the
       project's row ``tap_residual`` at 1 mV: 3.1 to 21.9 mV at the top code, because ih1
       follows the lower summer output and the DAC's mirror drains recharge through the tap
       pair. Three recorded attempts on rx_h1dac missed (design notes), and the row stands in
       ``signoff/pending`` with its best figures.
   * - 11
     - With one series inductor behind all 200 fF, return loss to 9 GHz is -13.0 dB at
       best, and more than 0.9 nH breaks the 6 GHz row.
     - Misses the stretch row
     - rx_term splits the capacitance as a pi: 120 fF at the pad, about 0.5 nH, and 80 fF
       at the termination.
     - rx_term is a pi. ``tools/budget.py`` reproduces the sweep, and the input bench holds
       ``return_loss`` and prints ``return_loss_9g`` at every corner and spread in every
       sign-off run.
   * - 12
     - The CI budget left out the fault reruns and the characterisation inside every lane
       run, about 50 CPU minutes for a model-row fault aimed at the lane.
     - Threatens the 30-minute CI
     - The model-row fault aims at the model bench, and every bench prints its CPU time.
     - ``fault_model_row`` aims at the model bench. The lane prints ``cpu_seconds``,
       ``model_cpu_seconds`` and ``lane_cpu_seconds``, the model and logic benches print
       their CPU time, and CI prints each run's CPU time and the total.
   * - 13
     - No corner combined 0.665 V with -40 C, where low-overdrive devices are slowest.
     - Could hide a slow-corner miss
     - A fourth corner, ss_m40c, in the locked limits. The eye and boost rows hold at
       both slow corners.
     - Every row runs at ss_m40c in every sign-off run, the eye and boost rows at every
       inductor spread. ``make crossed`` runs the block benches at six crossings outside CI
       (slow devices cold at the high supply among them), recorded in the datasheet.

Second review
-------------

After the first transistor lane one reviewer read the specification, the plan, the locked
limits, the landed design and the work that followed, hunting faults between the parts.
Finding 19 came from lane runs outside sign-off. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The error slicer could not reach the data level. One DAC holds its trim and level,
       its input-referred step falls as the summer's common mode rises, and the top code
       reached about 110 to 140 mV against ones near 170 to 220 mV. The level stuck at its
       rail and the h1 and boost loops stopped learning.
     - Blocks training
     - The error slicer (rx_slicer_lv) trims on its own rx_thdac with the data slicers'
       step, and a 5-finger level pair beside it has a level DAC of its own at the trims'
       common mode, offset binary, so that the level can sit at the ones or the zeros.
       rx_ctrl drives it on ``level_o``. The model takes both at the summer's common mode of
       the h1 code in use.
     - ``make reach`` at every corner in this release (``benches/reach.py``, schematic): the
       level reaches 1.88 to 2.05 times the ones at h1 code 0 and 2.23 to 2.28 times at 31,
       in both signs, against 1.5; the error trim steps 1.55 to 1.82 mV against the data
       slicers' 1.47 to 1.96 mV; the level steps 7.26 to 7.44 trim codes a code. The model
       bench prints the reach over the trained level at every corner and spread, and the row
       ``model_codes_inside`` fails when a code ends on a rail.
   * - 15
     - Calibration was wrong with data running, because the short across the summer gates
       worked against the CTLE's output impedance and left most of the swing.
     - False pass
     - Series switches open in calibration and tie the summer gates to the common mode of
       the CTLE output. The characterisation measures the leak in every run and the model
       applies it.
     - ``make cal-search``: a transistor trim search at tt_25c with PRBS running and with the
       transmitter quiet. Every characterisation prints ``cal_leak``.
   * - 16
     - A wrong LMS sign could still end in done, because the eye stays open over wide ranges
       of boost and h1.
     - False pass
     - The logic bench compares every adapted code, within 2 codes, with the equilibrium of
       its loop found by stepping the code on the same model with the loops held: the level
       and h1 where their sign products first reach zero, and boost by a sweep of all 16
       codes, each with the level and h1 brought to their own zeros. A case holds boost low
       so that h1's zero is mid-scale.
     - Logic bench, and the planted patch ``fault_logic``, which reverses the h1 update and
       must fail ``logic_bench``.
   * - 17
     - A dead data path passed the PRBS check, because a self-synchronising checker locks on
       the all-zero state.
     - False pass
     - The checker locks only on a valid state with ones near half, and a failure to lock is
       a failure.
     - Logic bench stuck-at-0 and stuck-at-1 cases.
   * - 18
     - Block benches in transistor time broke the CI budget.
     - Threatens CI time
     - DAC responses come from operating points, threshold searches from short transients
       replayed on tables, and every bench prints its CPU time.
     - Every bench prints its CPU time. The summer and offset benches take DAC tables from
       operating points and thresholds from short transients replayed on tables: 54 to 128
       CPU seconds a corner in the CI runs of this release, under the 3-minute budget. The
       model bench cost 45 to 83 CPU seconds, inside its 2-minute budget (finding 22).
   * - 19
     - The demux capture failed at twice the wire load, and the clocking bench printed the
       gap between data and clock edges as a setup margin.
     - Degrades margin
     - Each capture's setup and hold requirement is characterised on the latch with its real
       load and edges, and the bench prints margin = gap - requirement.
     - ``make clocking-corners`` (part of ``make test``) at every corner, failing below 15 ps,
       and ``make wire2x`` at twice the wire load (finding 21).

Work on the model found one more fault in the plan, which no review has read yet. On this
channel the boost code that zeroes the second post-cursor leaves a negative first
post-cursor, which the unipolar h1 tap cannot cancel, so the two loops of the plan never
settle. rx_ctrl now holds h1 at a floor, raises a tap below it to it, and backs the boost
code off instead, with a step-up margin of six codes, as the datasheet describes. The model
bench trains at every corner and spread with that rule, to boost 3 to 5 and h1 2 to 6.

Third review
------------

After the corners one reviewer read the specification, the plan, the locked limits and the
landed design, and hunted faults between the parts of the work that follows. Runs of the
landed lane outside sign-off (other mismatch draws, a crossed corner, twice the wire load, a
harder channel, 1000 bits) gave findings 23 to 25. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Threshold codes cannot hold decisions in a DC sweep. With the clocks low a StrongARM
       is in reset and its output is held only by 1-fin keepers, and with both phases held
       alike the tap opposes the hold.
     - Blocks the h1 rows, corrupts the model's h1 table
     - Hold the two phases opposite and run the DC sweeps with the clocks high from a
       nodeset on the held side, failing unless the held decision swings more than 0.9 vdd.
     - The summer bench and the characterisation hold each decision by its slicer, the
       threshold codes at 127 and 0 in two copies side by side, the clocks high from the
       last point of a short run in which they rise once. Both fail when a held decision
       swings less than 0.9 vdd (``held_swing_min_v``), and a short clocked run a corner at
       h1 codes 0 and 31 shows that the end codes alone reach those states
       (``held_swing_clocked_min_v``). The sign-off summer bench of this release prints the
       swings at every corner (datasheet, Block benches); h1 reads as with the forced sources
       to the printed precision.
   * - 21
     - The capture windows are wide but off centre: at ss_105c 1.6 ps of setup at rx_retime
       and 9.4 ps at the first demux stage, and a trim pair added to the error slicer
       (about 2.7 ps more clock-to-Q) would turn the retiming margin negative.
     - Degrades margin, breaks the word order at twice the wire load
     - rx_retime clocks its latches through four inverters of its own and rx_div delays ck3
       through six, which moves each capture edge near the middle of its window.
     - ``make clocking-corners`` in CI fails below 15 ps at every level and corner at 1x.
       With the error slicer's trim pair and level pair in place, the smallest margin is
       29.9 ps (rx_retime setup at ss_105c) at 1x and 27.4 ps at 2x (``make wire2x``); the
       datasheet's Clocking and Wire load sections give every margin from this release's
       runs.
   * - 22
     - CI cost 219 CPU minutes before the flow (1919 s on 8 cores, 183 CPU minutes pinned to
       2 cores), and a bench could get a quarter of a core on 2 cores.
     - Threatens CI
     - The characterisation's compression run is driven from the channel's open-circuit
       voltage and its decks avoid needless breakpoints, the lane simulates 194 bits, the
       residual check and its test search from the model's trip, the clocking bench runs 28
       bits and replays one clock period a capture trial. Below 4 cores pytest and the
       clocking corners run before sign-off, and each bench's time-out follows its CPU time
       and the jobs per core.
     - ``.ci/run`` prints each bench run's CPU time and the total, and fails over 180 CPU
       minutes. Two clean-clone CI runs of this release took 114.3 and 95.0 CPU minutes (968 and 819 s on 8 cores), and one pinned to 2 cores took 108.0 CPU minutes and 3528 s with no time-out, with every fault, before the flow. The flow bench now runs first in sign-off on four threads, and its planted fault stops at the constraints check in about 30 CPU seconds; the clean-clone CI run with the flow took 131.2 CPU minutes (31.6 in the flow) and 1545 s on 8 cores.
   * - 23
     - At ff_m40c a mismatch draw other than the lane's own stopped the threshold-DAC
       transient with 'timestep too small', because its step ceiling (20 ps) was longer than
       the clock edges (15 ps).
     - Blocks the lane for that draw
     - Every characterisation deck gets a ceiling that fits its edges, and the lane runs over
       further named draws.
     - Every characterisation deck refuses a step ceiling above half its shortest clock,
       code or data edge (the threshold-DAC run now steps at 5 ps); ``tests/test_characterise.py``.
       ``make lane-seeds`` in this release (schematic lane, seven draws at ss_105c with lscale
       1.15 and at ff_m40c with lscale 0.85): all 14 runs meet every lane row. Draw 3 at
       ff_m40c first stopped in training, where boost and h1 cycled; rx_ctrl's boost step-up
       guard mends it (design notes, ``tests/test_boost_guard.py``).
   * - 24
     - The compression fit read 14 % against its 10 % with fast devices at 105 C and 0.665 V,
       slow passives and lscale 1.15, so the lane stopped before training. Refitting the
       ff_m40c compression run at a 1 ps step ceiling gives 10.3 %, where the 3 ps ceiling of
       the sign-off runs gives 9.4 % (design notes).
     - Blocks the lane at a legal corner
     - A front-end and summer model that holds where the summer saturates harder, and the
       lane at the crossings.
     - Each CTLE stage in the model is a degenerated pair with its boost node's memory, each
       summer has its own saturation, and the summer outputs carry the slicers' kickback.
       The worst compression fit over the four corners and six crossings at lscale 0.85, 1.0
       and 1.15 fell from 15.4 to 7.6 % with the lane's draw, the same at a 1 ps ceiling
       (characterisation runs, design notes). ``make crossed`` runs the lane at every crossing:
       in this release's run all 18 lane runs meet every lane row, the model within 3.0 % of the
       transistors' eye (datasheet, Crossed corners).
   * - 25
     - sign-off took a lane residual of 0.22 mV against the 12 mV row for a unit slip and
       reported the row not measured, which fails the run.
     - False fail of CI
     - The lane bench lists ``residual_max_mv`` in ``as_printed``. ``tests/test_residual.py``
       checks that 0.004 V reads 4.0 mV.
     - Sign-off at every corner and spread.
   * - 26
     - The CTLE's own offset (17 to 26 mV at the summer input, 3 sigma over 20 seeds) is
       outside calibration, because cal cuts the summers from the CTLE.
     - Degrades margin
     - Bring the path's offset into calibration, for example through the error slicer's level
       adapted on the zeros as well as the ones.
     - rx_ctrl's offset step (``rtl/rx_ctrl_offset.sv``) searches the error slicer's level
       on the ones and on the zeros after adaptation and moves every trim by the scaled
       midpoint. The offset bench replays it on 20 seeds at every corner and prints
       ``path_offset_mv``, held by the project's row ``path_offset`` at 12 mV; the lane's
       residual check measures the same in mission mode on the lane's own draw
       (``lane_residual``); the logic bench's case k puts a path offset of half the trim range
       on the model. The row is open with its figures in ``signoff/pending``: the level's
       12.6 to 15.9 mV step sets it (design notes).
   * - 27
     - Sign-off benches hold stand-ins between blocks: the offset bench's Thevenin DACs, the
       summer bench's and the characterisation's sources on the decision nets, and the ctle
       bench's ideal centring buffer.
     - Breaks the rule that nothing ideal stands between the blocks
     - Transistor DACs in every bench, decisions held as in finding 20, and the source's
       common mode from rx_bias through a real impedance.
     - The offset bench's servo runs every slicer on its transistor rx_thdac (and the error
       slicer on its level DAC), the summer bench, the characterisation and the lane's
       residual check hold decisions through the slicers (finding 20), and the ctle bench's
       source sits on rx_bias's vcm behind the line's and the termination's 50 ohm. Each of
       these decks was changed for it in this release, and the affected rows run at every
       corner in sign-off.
   * - 28
     - training_time read 3349 word clocks at every corner and spread, because it counts the
       fixed calibration and settle windows rather than convergence.
     - Weak measure
     - The model bench also prints the word clock of each code's last move and of the point
       from which it stays within one code of its final value, and the training trace marks
       each code's last move.
     - The model bench at every corner and spread (``last_move_word_clocks``,
       ``within_one_word_clocks``); ``tests/test_model_bench.py``. In the sign-off run of this release the last move fell at word clock 2246 to 2312 and every code stayed within one of its final value from 437 to 972, while ``train_word_clocks`` read 3349.
