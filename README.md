# tuba-port

tuba-port is a 12 Gb/s NRZ receiver slice for the ports of a network switch or retimer. It
takes a differential signal from the pads, equalises it with two CTLE stages whose loads use
shunt-series inductive peaking, and resolves it in a half-rate one-tap DFE with StrongARM
slicers. A divider and a 1:8 transistor demux deliver 8-bit words at 1.5 GHz, which the logic
registers two at a time into 16-bit words at 750 MHz. The design is pre-layout, on the
predictive ASAP7 FinFET models at 0.7 V (supply 5 % either way, -40 to 105 C), simulated in
ngspice.

```
pad_p/n -> rx_term -> rx_ctle -> rx_ctle -> rx_summer (even) -> rx_slicer (even) -> rx_retime -> rx_dmx4 -> word[0,2,4,6]
                                        \-> rx_summer (odd)  -> rx_slicer (odd)  -------------> rx_dmx4 -> word[1,3,5,7]
                                             even summer      -> rx_slicer (error) -> rx_retime -> rx_dmx4 -> err[3:0]
                                             (h1 crosses between the phases, rx_h1dac sets its weight, rx_thdac trims each slicer)
ck_p/n (6 GHz) -> rx_ckbuf -> cke, cko, rx_div (ck3, ck1p5, ck750)          ibias -> rx_bias -> nbias, vcm
```

## Results

RESULTS_TABLE

## What you need

The project runs on a Debian machine with these tools on the path:

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every circuit simulation |
| ASAP7 PDK under `$PDK_ROOT` (BSIM-CMG OSDI model and model cards) | devices |
| Python 3.11 with numpy, scipy, matplotlib and pytest | benches, measurements, budget, tests |
| GNU make | the commands below |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off command, and the project needs it installed. It runs the
benches at every corner of `signoff/tuba.limits.toml` and holds each figure to its row. Only a
run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which is the one list of what is not met yet.

## Commands

On a fresh machine these two commands do all the set-up (they install the Python packages
first):

```
make lane     # the whole transistor lane with PRBS-7 at tt_25c, writes doc/lane_eye.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs the system and Python packages, runs `make test`, prints each bench run's
CPU time and prints `signoff/pending`. Other targets:

| Target | What it runs |
|---|---|
| `make clocking` | slicers, retiming, divider and demux trees with a marker pattern; word order and setup and hold margins |
| `make channel` | regenerates the channel ladder and `doc/channel_loss.png` |
| `make budget` | the link budget: peaking gains, return-loss sweep of the termination, energy table |
| `make pending` | prints `signoff/pending` |

Pass `CORNER=ss_m40c` (or any corner of the limits file) to `make lane` or `make clocking`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, with the reason for each size beside the device; `rx_dfe.sp`, `rx_dmx4.sp` and `rx_lane.sp` are parents |
| `channel/` | the channel generator and the ladder it writes |
| `benches/` | the lane and clocking benches, and the lane's codes |
| `tools/` | ngspice runner, measurements, budget |
| `tests/` | pytest cases; self-written inputs in `tests/cases/` |
| `signoff/` | `tuba.toml`, the locked `tuba.limits.toml` and `pending` |
| `doc/` | conventions, design review, design notes and plots |
