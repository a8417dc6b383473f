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

Every figure below comes from a schematic simulation in ngspice unless the row says
otherwise. Nothing is drawn yet, and no figure comes from a layout or from the model, which
does not exist yet. The lane rows come from one `signoff run signoff/tuba.toml` (`make test`),
which runs `benches/lane.py` at each corner and inductor spread: 220 bits of PRBS-7 are
simulated per run and 128 of them are compared. A run this short proves no low error rate.

| Figure | Value | Limit | Run | Kind |
|---|---|---|---|---|
| PRBS-7 errors, tt_25c, lscale 1.0 | 0 of 128 bits | 0 | sign-off lane | schematic |
| PRBS-7 errors, every corner and lscale 0.85, 1.0, 1.15 | 0 of 128 bits in each of 12 runs | 0 | sign-off lane | schematic |
| Summer eye height, tt_25c | 265 mV | | sign-off lane | schematic |
| Summer eye height, worst of ss_105c and ss_m40c | 180 mV (ss_105c, lscale 1.15) | 40 mV or more | sign-off lane | schematic |
| Summer eye width, worst of ss_105c and ss_m40c | 0.90 UI (ss_105c, lscale 0.85) | 0.3 UI or more | sign-off lane | schematic |
| Energy, tt_25c, block by block with clock buffers | 0.375 pJ/bit | 1.5 pJ/bit or less | sign-off lane | schematic |
| Mean pad differential against the PRBS-7 mean, tt_25c | 1.42 mV against 3.15 mV | within 5 mV | sign-off lane | schematic |
| Word order and smallest setup / hold margin in the retiming and demux tree, every corner | correct, 41.2 ps / 54.5 ps (ss_105c) | positive | `make clocking-corners` | schematic |
| Lane CPU time, 12 runs on 8 cores | 31.2 to 42.7 CPU minutes over three sign-off runs of this release | | sign-off lane | |
| Channel loss at 6 GHz | 13.96 dB | 14 dB by design | `make channel` | ngspice AC of the ladder |
| Shunt peaking on an ideal RC, m = 0.41 and 1 | 1.72x and 1.82x | | `make budget` | arithmetic |
| Pi-split termination return loss, worst spread | -20.7 dB to 6 GHz, -18.8 dB to 9 GHz | -12 dB, -15 dB stretch | `make budget` | arithmetic |

![Summer eye](doc/lane_eye.png)

The summer eye above comes from `make lane` at tt_25c (schematic, 220 bits simulated). The
channel's loss is plotted in `doc/channel_loss.png` (`make channel`, analytic RLGC and the
ngspice ladder). The datasheet in `doc/datasheet.rst` gives every corner.

The codes and the sampling phase of the lane are set by hand in `benches/lane_codes.toml`
until the model finds them. The lane runs without mismatch. Return loss, CTLE boost, slicer
offset, the h1 rows, the model, the logic and its flow have no bench yet. Every row that is
not met or not built stands in `signoff/pending` with its reason.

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

`.ci/run` installs the system and Python packages and runs `make test`, which runs pytest,
the clocking bench at every corner and sign-off, and prints each lane run's CPU time. It then
prints `signoff/pending`. Other targets:

| Target | What it runs |
|---|---|
| `make clocking` | slicers, retiming, divider and demux trees with a marker pattern; word order and setup and hold margins at one corner |
| `make clocking-corners` | the same at every corner, one process each (part of `make test`) |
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
