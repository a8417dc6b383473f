# tuba-port

tuba-port is a 12 Gb/s NRZ receiver slice for the ports of a network switch or retimer. It
takes a differential signal from the pads, equalises it with two CTLE stages whose loads use
shunt-series inductive peaking, and resolves it in a half-rate one-tap DFE with StrongARM
slicers. A divider and a 1:8 transistor demux deliver 8-bit words at 1.5 GHz, which the logic
(rx_ctrl) registers two at a time into 16-bit words at 750 MHz. rx_ctrl also trains the
slice from reset: it trims the slicers, adapts the CTLE code, the h1 tap and the error
slicer's level, moves the trims by the path's offset that calibration cannot see, and checks
PRBS-7. It is trained on a real-number model of the slice whose
parameters are measured on the transistors in the same run. The design is pre-layout, on the
predictive ASAP7 FinFET models at 0.7 V (supply 5 % either way, -40 to 105 C), simulated in
ngspice, with the logic and the model in SystemVerilog.

```
pad_p/n -> rx_term -> rx_ctle -> rx_ctle -> rx_summer (even) -> rx_slicer (even) -> rx_retime -> rx_dmx4 -> word[0,2,4,6] -\
                                        \-> rx_summer (odd)  -> rx_slicer (odd)  -------------> rx_dmx4 -> word[1,3,5,7] --> rx_ctrl -> rx_word[15:0]
                                             even summer      -> rx_slicer_lv (error) -> rx_retime -> rx_dmx4 -> err[3:0] ---/      |
                                             (h1 crosses between the phases, rx_h1dac sets its weight, rx_thdac trims each slicer   |
                                              and sets the error slicer's level)                                                    |
ck_p/n (6 GHz) -> rx_ckbuf -> cke, cko, rx_div (ck3, ck1p5, ck750 to rx_ctrl)     ibias -> rx_bias -> nbias, vcm                    |
boost, h1, trims, level, cal <------------------------------------------------------------------------------------------------------/
```

## Results

Every row of the specification and every row of the project's own is listed below with its
worst figure over the corners and spreads where it is held. The figures come from the release
run, `signoff run signoff/tuba.toml --release` on this release's circuits and logic (the same
benches and rows that `make test` runs in CI), unless the Run column names a make target.
"Schematic" figures are ngspice runs of the transistor netlists with estimated wire loads;
nothing analog is drawn. "Model" figures come from the real-number model in Verilator, with
parameters measured on the transistors at the same corner. "Layout" figures come from the
routed rx_ctrl. Each lane run simulates 194 bits of PRBS-7 from the transmitter through the
channel and compares every word after settling (128 bits), on the codes and sampling phase
that rx_ctrl found on the model in the same run. A run this short proves no low error rate.

The release run (`signoff run signoff/tuba.toml --release -j 24` on commit 05c38e1, with the
circuits, logic and benches of the CI runs below) ended `SIGNOFF OPEN tuba (not signed
off)`: the lock and the four planted faults passed, and the spec group met 32 of 33 rows. The
one row open is tap_residual, unmet and recorded as out of reach with its three attempts
(`doc/attempts/`), so the release is not signed off. An earlier release run on commit 6069764
ended `SIGNOFF FAIL`, because the offset bench stopped at ss_105c on a decision read between the
logic levels; its servo sources were put back as they were (design notes, offset bench over
its CPU budget).

### Rows of the specification

| Row | Figure | Limit | Kind | Run |
|---|---|---|---|---|
| prbs_typical | 0 errors in 128 bits, tt_25c, lscale 1.0 | 0 | schematic | release run, lane |
| prbs_typical_bits | 128 bits | 127 or more | schematic | release run, lane |
| prbs_corners | 0 errors in 128 bits in each of 12 runs (4 corners, lscale 0.85, 1.0, 1.15) | 0 | schematic | release run, lane |
| prbs_corners_bits | 128 bits in every run | 127 or more | schematic | release run, lane |
| eye_height | 322.0 mV (ss_105c, lscale 1.0) | 40 mV or more, slow corners | schematic | release run, lane |
| eye_width | 0.816 UI (ss_m40c, lscale 0.85) | 0.3 UI or more, slow corners | schematic | release run, lane |
| energy | 0.378 pJ/bit (tt_25c), block by block with clock buffers | 1.5 pJ/bit or less | schematic | release run, lane |
| model_agreement | 7.1 % (ss_m40c, lscale 1.15) | 20 % or less | model and schematic | release run, lane |
| return_loss | -20.0 dB (ss_m40c, lscale 0.85) | -12 dB or less | schematic | release run, input |
| ctle_boost | 12.38 dB (ss_105c, lscale 0.85) | 12 dB or more, slow corners | schematic | release run, ctle |
| slicer_offset | 2.05 mV (ff_m40c), worst of all three slicers over 20 seeds | 12 mV or less | schematic | release run, offset |
| slicer_offset_seeds | 20 seeds | 20 or more | schematic | release run, offset |
| h1_top | 87.1 mV (ff_m40c), worst of 20 seeds and both summers | 80 mV or more | schematic | release run, summer |
| h1_step | 4.993 mV (ss_105c) | 5 mV or less | schematic | release run, summer |
| h1_zero | 0.033 mV (ss_105c) | 0.5 mV or less | schematic | release run, summer |
| training_done | 1 in every run (4 corners x 3 lscale) | 1 | model | release run, model |
| training_time | 5193 word clocks (tt_25c, lscale 1.15), 5139 to 5193 over the runs | 20,000 or less | model | release run, model |
| logic_bench | 0 failures in 64 checks (3 listed misses, below) | 0 | RTL and model | release run, logic |
| logic_unreachable | flagged | 1 | RTL and model | release run, logic |
| logic_reset | 0 unknown outputs | 0 | RTL (Icarus) | release run, logic |
| flow_period | 1.3334 ns | 1.3334 ns or less | layout | release run, flow |
| flow_derate | 5 % early and late | 5 % or more | layout | release run, flow |
| flow_setup_slow | 35.5 ps | 0 or more | layout | release run, flow |
| flow_hold_slow | 26.6 ps | 0 or more | layout | release run, flow |
| flow_setup_fast | 403.5 ps | 0 or more | layout | release run, flow |
| flow_hold_fast | 23.0 ps | 0 or more | layout | release run, flow |
| flow_route | 0 violations | 0 | layout | release run, flow |
| return_loss_9g (stretch) | -18.6 dB (ss_m40c, lscale 0.85) | -15 dB or less | schematic | release run, input |
| bathtub (stretch) | 0.655 UI at 1e-12 (ff_m40c, lscale 1.0), estimate with 1 mV rms noise and 0.01 UI rms jitter | 0.3 UI or more | model | release run, model |

### The project's own rows

| Row | Figure | Limit | Kind | Run |
|---|---|---|---|---|
| model_codes_inside | no trained code at an end of its range in 12 runs | 0 | model | release run, model |
| ring_ratio_input | 0.225 (tt_25c, lscale 0.85) | 0.25 or less | schematic | release run, input |
| ring_ratio_ctle | 0.079 (ff_m40c, lscale 1.15) | 0.25 or less | schematic | release run, ctle |
| lane_residual | 5.6 mV (ss_m40c, lscale 1.15), data slicer's decision offset in mission mode on the lane's own draw | 12 mV or less | schematic | release run, lane |
| path_offset | 7.09 mV (ss_m40c), 4.56 to 7.09 mV over the corners, each level and trim search allowed to end half a step off; 2.79 to 5.30 mV without that, 26.5 to 48.4 mV before the offset step; met by the third recorded attempt, the trim search in the last pass | 12 mV or less | schematic | release run, offset |
| tap_residual | 21.6 mV (ff_m40c), 3.2 to 21.6 mV over the corners; **not met**, out of reach after three recorded attempts (records in `doc/attempts/`, listed as `out_of_reach` in `signoff/tuba.toml`), best 8.19 mV at tt_25c | 1 mV or less | schematic | release run, summer |

### Other figures

| Figure | Value | Run | Kind |
|---|---|---|---|
| PRBS-7 errors, 1000 bits at ss_105c, lscale 1.15 | 0 in 944 bits checked, eye 308.8 mV and 0.822 UI, model error 5.4 % | `make lane-long` | schematic, on this release's circuits with the logic before the offset step's trim search |
| Lane over seven mismatch draws at ss_105c (lscale 1.15) and ff_m40c (lscale 0.85) | 0 bit errors in each of 14 runs; 12 meet every lane row, draws 2 and 3 at ff_m40c miss lane_residual (18.8 and 14.0 mV) | `make lane-seeds` | schematic, on this release's circuits with the logic before the offset step's trim search |
| Every margin at twice the wire load | lane 0 errors, slow-corner eye 326.9 mV, model error at most 8.2 %; the 2x offset run at ss_105c stopped on an undecided error slicer decision (seed 16) | `make wire2x` | schematic, on this release's circuits with the logic before the offset step's trim search |
| Smallest capture margin, every corner | 29.9 ps (rx_retime setup, ss_105c) at 1x, 27.4 ps at 2x; word order right | `make clocking-corners` in CI, `make wire2x` | schematic |
| Error slicer level reach over the ones, h1 codes 0 and 31, both signs | 1.88 to 2.05 at h1 0, 2.23 to 2.28 at h1 31 (1.5 required); trim step 1.55 to 1.82 mV against the data slicers' 1.47 to 1.96 mV | `make reach` at every corner | schematic |
| Held decisions in the summer bench's sweeps and its clocked check | 0.665 V and 0.645 V or more (ss_105c), above 0.9 vdd | release run, summer | schematic |
| Crossed corners | not rerun on this release's circuits; `doc/crossed_corners.md` is from the previous release | `make crossed` | |
| CPU time of the whole CI run, clean clone, 8 cores | 155.9 CPU minutes and 1819 s, within the 180 CPU-minute budget, exit 0 (flow 34.5, lanes 57.9, model 2.3, offset 9.8 CPU minutes); the wall time is 19 s over 30 minutes, because sign-off starts the flow only after every lane run has started; 205.6 CPU minutes and 2390 s in the CI run on record before this release | `.ci/run` on 316e970; a run with three sign-off jobs a core (05c38e1) took 172.3 CPU minutes and 1838 s, so the jobs stay at one and a half a core | |
| Channel loss at 6 GHz | 13.96 dB | `make channel` | ngspice AC of the ladder |
| Shunt peaking on an ideal RC, m = 0.41 and 1 | 1.72x and 1.82x | `make budget` | arithmetic |
| Pi-split termination return loss, worst spread | -20.7 dB to 6 GHz, -18.8 dB to 9 GHz | `make budget` | arithmetic |

The logic bench lists three misses that do not fail it: the odd data trim against the centre of
its eye after plain training (5 codes) and with a path offset of half the trim range (4 and
6 codes), because the error slicer sees only the even summer.

![Summer eye](doc/lane_eye.png)

The summer eye above comes from `make lane` at tt_25c (schematic, 194 bits simulated), on
the codes that rx_ctrl found on the model. The training trace of the same corner is in
`doc/training_trace.png` (`make train`, model), and the channel's loss in
`doc/channel_loss.png` (`make channel`, analytic RLGC and the ngspice ladder). The datasheet
in `doc/datasheet.rst` gives every corner.

The lane, its characterisation and the model bench carry one fixed mismatch draw (seed 7),
written by device name, so the trims that rx_ctrl finds on the model correct the offsets
that the transistors have. Every margin has been rerun at twice the wire load
(`make wire2x`, `doc/wire_load.rst`). rx_ctrl goes through the stock OpenROAD flow to a routed
layout (`doc/rx_ctrl_layout.png`, drawn from a `benches/flow.py` run of this release's logic
and settings; `make flow` does both). Every row, budget
and fault that is not met or not built stands in
`signoff/pending` with its reason.

## What you need

The project runs on a Debian machine with these tools on the path:

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every circuit simulation |
| ASAP7 PDK under `$PDK_ROOT` (BSIM-CMG OSDI model and model cards) | devices |
| Verilator 5 (5.046 here) and a C++ compiler | rx_ctrl with the real-number model, the model and logic benches |
| Icarus Verilog 13 | the reset test of rx_ctrl |
| Yosys with `read_slang` | the synthesis check of rx_ctrl |
| OpenROAD, OpenSTA and OpenROAD-flow-scripts (`$FLOW_HOME`) with the ASAP7 platform, KLayout | rx_ctrl's flow to a routed layout, its timing, and the layout's picture |
| Python 3.11 with numpy, scipy, matplotlib and pytest | benches, characterisation, measurements, budget, tests |
| GNU make | the commands below |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off command, and the project needs it installed. It runs the
benches at every corner of `signoff/tuba.limits.toml` and holds each figure to its row. Only a
run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which is the one list of what is not met yet.

## Commands

On a fresh machine these two commands do all the set-up (they install the Python packages
first and build rx_ctrl and the model from source):

```
make lane     # trains rx_ctrl on the model, then runs the whole transistor lane with PRBS-7
              # at tt_25c on the codes it found; writes doc/lane_eye.png
make test     # pytest, the clocking bench at every corner and signoff run on every
              # configuration in signoff/: side by side on four cores or more, one after
              # the other on fewer
```

`.ci/run` installs the system and Python packages and runs `make test`, which prints each
bench run's CPU time, and then prints `signoff/pending` and the run's total CPU time (the
user plus system time of everything it started). CI must stay within 180 CPU minutes, so
that it also ends within two hours on a machine with two cores. Other targets:

| Target | What it runs |
|---|---|
| `make models` | builds rx_ctrl and the model in Verilator |
| `make train` | the model bench at tt_25c: characterisation, training from reset, `doc/training_trace.png` and `doc/bathtub.png` |
| `make model` | the model bench at one corner |
| `make logic` | rx_ctrl's self-checking bench around the model and its Icarus reset test |
| `make params` | regenerates `model/params_tt_25c.txt`, the logic bench's parameters, from the transistors |
| `make lane-long` | 1000 bits at ss_105c with lscale 1.15, outside CI (about 20 CPU minutes) |
| `make reach` | the error slicer's level reach against the ones, its trim step and its decision memory at one corner |
| `make cal-search` | the calibration leak and a transistor trim search with and without data (about 20 CPU minutes) |
| `make clocking` | slicers, retiming, divider and demux trees with a marker pattern; word order, gaps, capture requirements and margins at one corner |
| `make clocking-corners` | the same at every corner, one process each (part of `make test`) |
| `make wire2x` | the lane, model, input, ctle, summer, offset and clocking benches at every corner with the wire load at 1x and 2x, outside CI (about 150 CPU minutes); writes `doc/wire_load.rst` and `doc/margins_wire_load.png` |
| `make flow` | rx_ctrl through the OpenROAD flow into `build/flow`, its timing at the slow and fast corners, and `doc/rx_ctrl_layout.png` (about 40 CPU minutes) |
| `make crossed` | the lane and the input, ctle, summer, offset and clocking benches at six crossed corners, outside CI (about 180 CPU minutes); writes `build/crossed/summary.md`, copied to `doc/crossed_corners.md` |
| `make lane-seeds` | the lane over six further mismatch draws and its own at ss_105c and ff_m40c, outside CI (about 55 CPU minutes); writes `doc/lane_seeds.rst` |
| `make channel` | regenerates the channel ladder and `doc/channel_loss.png` |
| `make budget` | the link budget: peaking gains, return-loss sweep of the termination, energy table |
| `make pending` | prints `signoff/pending` |

Pass `CORNER=ss_m40c` (or any corner of the limits file) to `make lane`, `make model`,
`make reach` or `make clocking`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, with the reason for each size beside the device; `rx_dfe.sp`, `rx_dmx4.sp` and `rx_lane.sp` are parents |
| `rtl/` | rx_ctrl, one SystemVerilog module a file |
| `flow/` | rx_ctrl's OpenROAD flow script, its settings and constraints, and its timing scripts |
| `model/` | the real-number model, one module a block, and the generated tt_25c parameter file of the logic bench |
| `tb/` | the model, logic, unit and reset testbenches of rx_ctrl |
| `channel/` | the channel generator and the ladder it writes |
| `benches/` | the lane, model, logic, flow, input, ctle, summer, offset, clocking, reach and calibration benches, the residual check, the characterisation and the threshold tables |
| `tools/` | ngspice runner, mismatch draw, measurements, statistical eye, budget, crossed-corner, wire-load and mismatch-draw runners, CPU time |
| `tests/` | pytest cases; self-written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | `tuba.toml`, the locked `tuba.limits.toml` and `pending` |
| `doc/` | datasheet, conventions, design review, design notes, records of the attempts at rows out of reach (`doc/attempts/`) and plots |
