# haglane

haglane is the host-side data slice of an HBM-style interface over a silicon interposer: 16 DQ
pins and a forwarded clock at 16 Gb/s per pin, designed on the ASAP7 predictive FinFET kit at
0.7 V. The link is short, wide and unequalised. Each pin has its own sampling-clock delay
(deskew) and its own reference, set by a two-dimensional eye scan after the samplers' offsets are
trimmed. The training logic is synthesisable SystemVerilog; it is closed around a statistical
model whose parameters come from transistor simulations of the blocks at the same corner, and
the transistor lane then runs on the codes that the logic found.

```
 TX logic: PRBS7 per pin, marker, data ----> 8b @ 2 GHz per pin
 serializer8 (dlatch, mux2, divider2) -> driver -> pad -> channel (3 coupled lines) -> pad + termination
                                                                                           |
                          vref_dac -> preamp (PMOS in, CAL) <------------------------------+
                                        | outp/outn
                 sampler even (clk)          sampler odd (clkb) <- deskew_line (c0..c2, g0..g6) <- spine
                        |                          |                                                ^
                     deser4                     deser4                                              |
                        +-> retime (2 GHz from the spine) -> RX logic: checkers, word shift         |
                                                                                                    |
 forwarded clock: serializer8 (1010) -> driver -> pad -> line -> pad -+-> clock_receiver -> spine --+
                                                                      |        (clock_vref)
                                                                      +-> reference receiver: preamp,
                                                                          two samplers, deskew line
 training sequencer and registers (TX domain): deskew, vref, trims, clock_vref, status per pin
```

## Results

Each figure below comes from the whole sign-off run of commit e244df6 recorded in
`runs/signoff.txt`, bench by bench in `runs/benches/` (`lane_*.txt`, `model_ss.txt`,
`offset_*.txt`, `deskew_*.txt`, `xtalk_ss.txt`, `clock_walk_ss.txt`, `logic.txt`). The tag says whether a figure comes
from the transistor schematic in ngspice or from the statistical model. The limits are the
specification's; a short run proves no low error rate, and the bit count is the number of bits
compared after settling.

| Figure (printed name) | Tag | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Bit errors, PRBS7 at 16 Gb/s, trained codes, neighbours switching (`bit_errors`) | schematic | 0 | 0 | 0 | 0 at every corner |
| Bits compared after settling (`bits_compared`) | schematic | 128 | 128 | 128 | at least 127 |
| Pad eye height, at the neighbours' arrivals of the run, about +22 and -18 ps (`pad_eye_mv`) | schematic | 129.4 mV | 113.4 mV | 129.7 mV | at least 90 mV at ss |
| Pad eye width, at the neighbours' arrivals of the run, about +22 and -18 ps (`pad_eye_ui`) | schematic | 0.932 UI | 0.869 UI | 0.956 UI | at least 0.55 UI at ss |
| Crosstalk loss, worst arrivals within +-40 ps (`eye_loss_mv`) | schematic | | 29.3 mV | | at most 35 mV at ss |
| Residual offset after trim, worst of 32 seeds (`residual_mv`) | schematic | 4.15 mV | 5.52 mV | 5.50 mV | at most 10 mV |
| Offset before trim, same seeds (`untrimmed_mv`) | schematic | 17.7 mV | 22.1 mV | 16.8 mV | reported |
| Deskew step (`step_max_ps`) | schematic | 2.92 ps | 3.50 ps | 2.54 ps | at most 4 ps |
| Deskew range early and late of mid-code (`range_early_ps`, `range_late_ps`) | schematic | 66.3, 78.5 ps | 83.2, 92.4 ps | 57.6, 69.4 ps | at least 35 ps each |
| Deskew reversals (`reversals`) | schematic | 0 | 0 | 0 | 0 |
| Energy (`pj_per_bit`) | schematic | 0.113 pJ/bit | 0.103 | 0.147 | at most 0.8 at tt (stretch 0.5) |
| Model pad eye height error (`model_height_error_pct`) | model against schematic | 0.01 % | 0.66 % | 0.13 % | at most 20 % |
| Model pad eye width error (`model_width_error_pct`) | model against schematic | 0.00 % | 0.88 % | 0.05 % | at most 20 % |
| 1e-16 contour height at the trained codes (`contour_height_mv`) | model | | 63.7 mV | | at least 60 mV at ss |
| 1e-16 contour width (`contour_width_ui`) | model | | 0.378 UI | | at least 0.2 UI at ss |
| Clock periods lost while the deskew code walks 0 to 63, two worst of 32 receiver samples (`lost_periods`) | schematic | | 0 | | 0 at ss (project row `training_clock`) |
| Logic bench failures, cases (`failures`, `cases`) | logic on the model | 0 of 14 over tt, ss and ff parameters | | | 0 failures, at least 3 cases |
| Unknown outputs after reset (`reset_unknown_outputs`) | logic | 0 | | | 0 |
| PRBS7 at ss with wire loads doubled (stretch) | schematic | | 34 of 128 bits wrong (missed) | | 0 errors |
| Flow setup slack, hold slack, routing violations | logic, routed | -1461 ps, 14.1 ps, 0 from one routed run of the flow bench outside the sign-off | | | at least 0 ps, 0 ps; 0 |

Other figures of the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| Driver segments chosen by calibration, pull-up and pull-down resistance | 6, 48.3 and 49.9 ohm | 8, 47.5 and 47.7 ohm | 5, 45.4 and 48.0 ohm |
| Training time (`training_cycles`, TX cycles at 2 GHz) | 167090 | 162346 | 167446 |
| Zero-skew code and codes per UI found by the logic | 24, 29 | 29, 21 | 36, 30 |
| Victim's trained codes: deskew, vref, trims, clock_vref | 24, 22, +1 and +1, 24 | 32, 24, +1 and +1, 26 | 36, 20, +1 and +1, 21 |
| 1e-16 contour with the lane's bench neighbours (model) | 48.0 mV, 0.366 UI | 21.1 mV, 0.176 UI | 51.3 mV, 0.438 UI |
| Residual sampler offset at the trained trims without mismatch, even and odd (schematic) | 2.12, 1.93 mV | 2.48, 2.31 mV | 1.94, 1.94 mV |
| Energy by supply: serializer, driver rail, receiver, deskew line, clock path share (fJ/bit) | 9.4, 50.3, 19.3, 26.1, 7.6 | 8.9, 45.5, 16.2, 25.3, 7.0 | 10.8, 59.9, 24.6, 42.5, 9.2 |
| Whole lane bench CPU, model bench included (`cpu_s`) | 818 s | 785 s | 886 s |

The whole sign-off of this design (`.ci/run` on a clean clone of commit e244df6, which runs the
unit tests and then `signoff run signoff/haglane.toml`) ended `SIGNOFF OPEN` with every failed
check listed in `signoff/pending`, and all three planted faults in the sign-off were caught. The
list also holds the parts of the specification not yet built or done, which no check of the
sign-off fails. At the crossed corners of the specification's ranges, which are not
sign-off corners, the lane's block measurements stop at two crossings and the crosstalk loss
exceeds 35 mV at three (`runs/crossed/summary.txt`, and `crossed_corner_rows` in Findings still
open of `doc/design_review.rst`). Since no sign-off corner holds them, they are not in
`signoff/pending`. Training centres clock_vref on the spine's duty-cycle detector before any
deskew sweep, because at ss the clock receiver's duty-cycle error under mismatch would otherwise
stop the sampling clock at the upper deskew codes. The clock walk bench holds this as the row
`training_clock`. The sign-off run took 29 min 41 s of wall time on 8 cores and 140.0 CPU
minutes (8349 s user, 54 s system), unit tests, faults and the doubled-wire stretch lane
included. That is within the 150 CPU minutes it must stay under and the 30 minutes of wall
time that CI aims at, but with little room: the same run of commit 2aabcb1, whose only changes
are documents, records and an unused import, gave the same figures in 153.9 CPU minutes and
33 min 51 s on the same host, over both (see `bench_cpu_budgets`). The OpenROAD flow of the logic is not part of it: one run took about 216 CPU minutes, so
its rows stay open (see `flow/README.md`). Benches over their own budgets in the architecture are
listed under `bench_cpu_budgets` in Findings still open of `doc/design_review.rst`.

Every leaf block also has its own testbench; `runs/blocks/` records each at tt, ss and ff with
its command and date, and the datasheet tabulates them.

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Verilator 5.036 or later
(cocotb 2.1 refuses an older one), Python 3.11 with the
packages of `requirements.txt` (cocotb among them), and the `signoff` command that this machine
provides. `signoff` is the project's sign-off: it runs the benches at every corner, plants the
faults, and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every failed check is listed in `signoff/pending`, which `make` prints
at the end.

| Command | What it does |
|---|---|
| `make` | the whole sign-off as CI runs it: the unit tests, then `signoff run signoff/haglane.toml` |
| `make lane` | block measurements, training on the model, then the whole transistor lane at tt (`CORNER=ss` for another corner), printing each stage's figures as they exist |
| `make model` | the block measurements, the training and the 1e-16 contour, without the lane |
| `make logic` | the logic bench: every training case on the model in Verilator, and the reset test in Icarus |
| `make flow` | the logic through the stock OpenROAD flow on ASAP7, routed and timed at the kit's slow and fast corners (about 216 CPU minutes; outside the sign-off) |
| `make block BLOCK=sampler CORNER=ss` | one block's own testbench at one corner, printing its figures |
| `make crossed` | every block testbench at the four crossed corners, records in `runs/crossed/` (about two CPU hours) |
| `make crossed-rows` | the lane, offset, deskew and crosstalk benches at the four crossed corners, records in `runs/crossed/` (about four CPU hours here, `JOBS=3` runs three at once) |
| `make doubled` | every transistor bench at tt, ss and ff with wire loads doubled, records and the table of moves in `runs/doubled/` (`JOBS=3` runs three at once) |
| `make clock-walk` | the deskew code walk behind the two worst of the offset bench's 32 clock receiver samples at tt, ss and ff, records in `runs/clock_walk/` (`CENTRING=reset` holds clock_vref at its reset code) |
| `runs/record_block.sh BLOCK CORNER` | the same, recorded under `runs/blocks/` with its command, date and CPU time |
| `make unit` | the unit tests of the measurements, the model and the benches |
| `make channel` | regenerates `channel/channel.sp` from its RLGC values |

The limits are the specification's, copied from the project's locked limits file into
`signoff/haglane.limits.toml`. `.ci/run` installs what the tests use and calls `make test`.
The datasheet (`doc/datasheet.rst`) gives the blocks, the registers, the training sequence and
every figure with its run; `doc/design_review.rst` lists the review findings and what covers
each; `doc/design_notes.rst` records every design failure with its cause and fix.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block per `.sp` file; parents (`serializer8`, `deser4`, `tx_lane`, `rx_bit`, `clock_path`) as `.inc` files |
| `channel/` | the generator of the interposer model, the generated ngspice model and its check |
| `benches/` | ngspice decks: one testbench per block, the block-measurement decks of the model and the lane deck |
| `haglane/` | the model and lane benches, block measurements, stimulus and plots |
| `haglane/model/` | the statistical model: parameters, pulse and cursors, densities, sampling instants, statistical eye, pin interface |
| `rtl/` | the training logic, one module a file, top `haglane_logic` |
| `flow/` | the OpenROAD flow of the logic: config, constraints, script and its README |
| `tb/` | the cocotb logic bench around the model (Verilator), its cases, and the Icarus reset, marker and duty-cycle walk tests |
| `tests/` | unit tests; `tests/cases/` the committed model parameters; `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the limits and the list of open items |
| `runs/` | recorded runs: every block testbench at tt, ss and ff and at the crossed corners, the benches with wire loads doubled, and the whole sign-off |
| `doc/` | datasheet, design review, design notes and plots |

## How the benches work

The model bench (`python3 -m haglane.bench model`) runs at one corner through the header and
netlist that the sign-off gives it. It measures the blocks on short transistor decks: the
victim's pulse and each neighbour's far-end crosstalk through the real serializer, driver, pads
and channel; the clock pad's waveform and the spine edges; the deskew line's delay at the group
boundary codes with the clock running (the codes between are interpolated, and the file says
which were measured); the clock receiver's edge shift against clock_vref; the pad-to-decision
delay, the untrimmed trip points and the trim step of the samplers; and the reference ladder.
Every measurement checks that the clock runs at 125 +- 1 ps and that held codes and levels are
stable before it reads them, and fails otherwise. From these the model builds its parameters,
and the training logic runs in Icarus on the pin model for 16 pins and the reference receiver.
The bench prints the training cycles, the victim's codes and the 1e-16 contour at those codes.

The lane bench does the same and then runs the whole transistor lane with the victim's trained
codes: one victim pin with both neighbours switching (bench drivers with a 50 ohm source and
uncorrelated PRBS7 phases), the forwarded clock on its own driver and line, the reference
receiver on the clock pad, and the other 16 deskew lines as loads on the spine. It compares the
retimed words with the bits sent, and prints the pad eye, the energy by supply, the model's
noiseless pad eye for the same sequences and arrivals, and the trained sampling position against
the model's. No ideal source, switch, delay or amplifier sits in or between the blocks of the
lane. A short run proves no low error rate: the bit count is the number of bits compared after
settling.

The offset bench (`python3 -m haglane.offset`) puts an 11 mV sigma threshold draw on every device
of the preamplifier, both samplers, the reference ladder and the bias, for 32 fixed seeds at each
corner, with the termination on the pad and the CAL switch as built. For each seed it finds the
untrimmed trip from the pad, walks the trims one code at a time under CAL as the logic does, and
reads the residual trip from the pad at the chosen trims; a sampler beyond its trim range is
named. The same seeds give the clock receiver's duty-cycle error and the spread of the bias.

The deskew bench (`python3 -m haglane.deskew`) drives the spine stage, one deskew line, both
samplers' clock inputs and the dividers from an 8 GHz clock with real edges. It steps the code
from 0 to 63 one step at a time with the clock running, reads every code's delay on both
sampling clocks once the step has settled, fails a runt or a lost divider count, and skews the
control bits by 130 ps in both orders at the group boundaries.

The crosstalk bench (`python3 -m haglane.xtalk`) drives the victim and both neighbours with the
product's transmitter into the interposer model, every far pad terminated and loaded by a
preamplifier. It superposes each transmitter's whole PRBS7 period, sweeps each neighbour's
arrival on its own from -40 to +40 ps, and checks the worst case against a direct transistor run.

The logic bench (`python3 tb/logic_bench.py`) runs the training cases on the model parameters of
tt, ss and ff in `tests/cases/`, which `python3 -m haglane.blocks` generated, in Verilator, and the Icarus reset
test, which fails on any unknown output bit after reset.
