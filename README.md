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

The rows below come from one `signoff run signoff/tuba.toml` on this release (the run that
`make test` ends with), unless the Run column names a make target. "Schematic" figures are
ngspice runs of the transistor netlists with estimated wire loads; nothing is drawn yet.
"Model" figures come from the real-number model in Verilator, with parameters measured on
the transistors at the same corner. Each lane run simulates 194 bits of PRBS-7 from the
transmitter through the channel and compares every word after settling (128 bits), on the
codes and sampling phase that rx_ctrl found on the model in the same run. A run this short
proves no low error rate.

| Figure | Value | Limit | Run | Kind |
|---|---|---|---|---|
| PRBS-7 errors, tt_25c, lscale 1.0 | 0 of 128 bits | 0 | sign-off lane | schematic |
| PRBS-7 errors, every corner and lscale 0.85, 1.0, 1.15 | 0 of 128 bits in each of 12 runs | 0 | sign-off lane | schematic |
| PRBS-7 errors, 1000 bits at ss_105c, lscale 1.15 | 0 of 912 bits (previous release, before the mismatch draw and the CTLE damping; not rerun) | | `make lane-long` | schematic |
| Summer eye, tt_25c | 359 mV, 0.80 UI | | sign-off lane | schematic |
| Summer eye height, worst of ss_105c and ss_m40c | 329 mV (ss_105c, lscale 1.15) | 40 mV or more | sign-off lane | schematic |
| Summer eye width, worst of ss_105c and ss_m40c | 0.82 UI (ss_m40c, lscale 0.85) | 0.3 UI or more | sign-off lane | schematic |
| Energy, tt_25c, block by block with clock buffers | 0.373 pJ/bit | 1.5 pJ/bit or less | sign-off lane | schematic |
| Model eye height against the transistors, worst run | 3.5 % (ss_105c, lscale 0.85) | 20 % or less | sign-off lane | model and schematic |
| Data slicer offset left by the model's trims on the lane's own blocks, worst run | 3.4 mV (ff_m40c, lscale 1.15) | 12 mV or less (the project's row) | sign-off lane | schematic |
| Training from reset reaches done with a clean PRBS check | every corner and lscale | 1 | sign-off model | model |
| Training time from reset, worst run | 3349 word clocks (every run) | 20,000 or less | sign-off model | model |
| Last move of any code, and every code within one code of its final value, worst run | 2312 and 972 word clocks | | sign-off model | model |
| Eye width at 1e-12, estimate with 1 mV rms noise and 0.01 UI rms jitter | 0.62 to 0.73 UI (worst ff_m40c) | 0.3 UI, stretch | sign-off model | model |
| Trained codes at an end of their range | none in 12 runs | 0 | sign-off model | model |
| Return loss to 6 GHz, worst corner and spread | -20.0 dB (ss_m40c, lscale 0.85) | -12 dB or less | sign-off input | schematic |
| Return loss to 9 GHz, worst corner and spread | -18.6 dB (ss_m40c, lscale 0.85) | -15 dB, stretch | sign-off input | schematic |
| CTLE boost at 6 GHz, code 15, worst of ss_105c and ss_m40c | 12.38 dB (ss_105c, lscale 0.85) | 12 dB or more | sign-off ctle | schematic |
| Ringing after a 10 mV and a 20 mV supply kick, worst | 0.225 input (tt_25c, lscale 0.85), 0.078 ctle (ff_m40c, lscale 1.15) | 0.25 or less (the project's rows) | sign-off input, ctle | schematic |
| h1 at code 31, worst of 20 seeds and both summers | 87.1 mV (ff_m40c) | 80 mV or more | sign-off summer | schematic |
| Largest h1 step, 20 seeds | 4.993 mV (ss_105c) | 5 mV or less | sign-off summer | schematic |
| h1 at code 0, 20 seeds | 0.033 mV (ss_105c) | 0.5 mV or less | sign-off summer | schematic |
| Data slicer offset after rx_ctrl's trim search, worst of 20 seeds | 2.05 mV (ff_m40c) | 12 mV or less | sign-off offset | schematic |
| Error slicer offset after the same search, worst of 20 seeds | 13.1 mV (tt_25c), not met | 12 mV or less (the project's row) | sign-off offset | schematic |
| CTLE offset at the summer input, 3 sigma of 20 seeds | 16.7 to 25.6 mV, not met | 3 mV budget | sign-off offset | schematic |
| h1 tap left one UI after the slicer clock, code 31 | 3.1 to 21.9 mV, not met | 1 mV budget | sign-off summer | schematic |
| Error slicer reach over the trained level, worst of h1 0 and 31 | 1.80 (ss_m40c) | | sign-off model | model, tables from the transistors |
| Logic bench failures | 0 of 48 checks | 0 | sign-off logic | RTL and model |
| Channel no code can reach: adaptation times out and flags it | flagged | 1 | sign-off logic | RTL and model |
| Outputs unknown after reset | 0 | 0 | sign-off logic (Icarus) | RTL |
| Mean pad differential against the PRBS-7 mean, tt_25c | 2.73 mV against 3.15 mV | within 5 mV | sign-off lane | schematic |
| Smallest setup and hold margin in the retiming and demux tree, every corner | word order right; 35.0 ps setup (rx_retime, ss_105c), 45.6 ps hold (first rx_dmx2, ss_105c) | 15 ps or more | `make clocking-corners` in CI | schematic |
| The same at twice the wire load | word order right; 28.9 ps setup and 39.4 ps hold (first rx_dmx2, ss_105c) | 15 ps or more | `make wire2x` | schematic |
| Lane at twice the wire load, every corner at lscale 1.0 and the slow corners at 1.15 | 0 errors in 128 bits in each of 6 runs, slow-corner eye 322.5 mV, model error at most 3.3 % | | `make wire2x` | schematic |
| Block benches at six crossed corners | every block works; boost 11.76 dB at ss_105c with fast passives, input ringing 0.30 at ss_m40c at 0.735 V, ringing 0.26 and 0.253 at ff_m40c with slow passives | as above | `make crossed` | schematic |
| Clocking at the same crossings | word order right; 35.3 ps setup (rx_retime, ss_105c with fast passives) | 15 ps or more | `benches/clocking.py` with the crossings' parameters | schematic |
| Trim search with PRBS running and with the transmitter quiet, tt_25c | code 65 both ways (previous release, before the mismatch draw and the CTLE damping; not rerun) | within 1 code | `make cal-search` | schematic |
| rx_ctrl through the OpenROAD flow: period, derate, route violations | 1.3334 ns, 5 % early and late, 0 violations | 1.3334 ns or less, 5 % or more, 0 | sign-off flow | layout |
| rx_ctrl setup and hold slack after routing, slow and fast Liberty corners | 61 and 398 ps setup, 28 and 22 ps hold | 0 or more | sign-off flow | layout |
| Lane over seven mismatch draws at ss_105c (lscale 1.15) and ff_m40c (lscale 0.85) | 0 errors in 128 bits in each of 14 runs, eye 330 mV or more, model error at most 3.6 % | | `make lane-seeds` | schematic |
| Lane at six crossed corners, lscale 0.85, 1.0 and 1.15 | 0 errors in 128 bits in each of 18 runs, eye 218.6 mV or more, model error at most 3.0 % | | `make crossed` | schematic |
| CPU time of a lane run, model and transistors | 209 to 262 CPU seconds: 52 to 61 of characterisation, training and phase sweeps, 6.4 to 10.7 of the residual check, 149 to 192 of the transistor lane (two CI runs) | | sign-off lane | |
| CPU time of a model bench run | 45 to 83 CPU seconds (two CI runs) | 2 CPU minutes | sign-off model | |
| CPU time of the whole CI run, clean clone, 8 cores | 131.2 CPU minutes and 1545 s with the flow (31.6 CPU minutes); 114.3 and 95.0 CPU minutes before it | 180 CPU minutes, 30 minutes | `.ci/run` | |
| The same pinned to 2 cores (`taskset -c 0,1`) | 108.0 CPU minutes, 3528 s, no time-out (before the flow; not rerun with it) | 180 CPU minutes, 120 minutes | `.ci/run` | |
| Channel loss at 6 GHz | 13.96 dB | 14 dB by design | `make channel` | ngspice AC of the ladder |
| Shunt peaking on an ideal RC, m = 0.41 and 1 | 1.72x and 1.82x | | `make budget` | arithmetic |
| Pi-split termination return loss, worst spread | -20.7 dB to 6 GHz, -18.8 dB to 9 GHz | -12 dB, -15 dB stretch | `make budget` | arithmetic |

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
layout (`make flow`, `doc/rx_ctrl_layout.png`). Every row, budget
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
| `make flow` | rx_ctrl through the OpenROAD flow into `build/flow`, its timing at the slow and fast corners, and `doc/rx_ctrl_layout.png` (about 30 CPU minutes) |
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
| `doc/` | datasheet, conventions, design review, design notes and plots |
