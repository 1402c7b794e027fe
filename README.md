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

Each figure below comes from a run recorded under `runs/benches/` with its command and date:
`lane_tt.txt`, `lane_ss.txt` and `lane_ff.txt` (the lane bench, which includes the model bench),
`model_ss.txt` and `logic.txt` (the logic bench's 12 cases), all from the whole sign-off run
recorded in `runs/signoff.txt`. The tag
says whether a figure comes from the transistor schematic in ngspice or from the statistical
model. The limits are the specification's; a short run proves no low error rate, and the bit
count is the number of bits compared after settling.

| Figure (printed name) | Tag | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| Bit errors, PRBS7 at 16 Gb/s, trained codes, neighbours switching (`bit_errors`) | schematic | 0 | 0 | 0 | 0 at every corner |
| Bits compared after settling (`bits_compared`) | schematic | 128 | 128 | 128 | at least 127 |
| Pad eye height (`pad_eye_mv`) | schematic | 148.6 mV | 120.8 mV | 152.5 mV | at least 90 mV at ss |
| Pad eye width (`pad_eye_ui`) | schematic | 0.940 UI | 0.782 UI | 0.954 UI | at least 0.55 UI at ss |
| Energy (`pj_per_bit`) | schematic | 0.119 pJ/bit | 0.101 | 0.161 | at most 0.8 at tt (stretch 0.5) |
| Model pad eye height error (`model_height_error_pct`) | model against schematic | 0.65 % | 1.26 % | 0.84 % | at most 20 % |
| Model pad eye width error (`model_width_error_pct`) | model against schematic | 3.31 % | 21.2 % (missed) | 2.28 % | at most 20 % |
| 1e-16 contour height at the trained codes (`contour_height_mv`) | model | 61.9 mV | 51.5 mV (missed) | 66.9 mV | at least 60 mV at ss |
| 1e-16 contour width (`contour_width_ui`) | model | 0.386 UI | 0.344 UI | 0.488 UI | at least 0.2 UI at ss |
| Logic bench failures, cases (`failures`, `cases`) | logic on the model | 0 of 12 over tt, ss and ff parameters | | | 0 failures, 12 cases |
| Unknown outputs after reset (`reset_unknown_outputs`) | logic | 0 | | | 0 |
| Crosstalk loss, residual offset, deskew rows | schematic | not built | | | see `signoff/pending` |
| Flow setup and hold slack, routing | logic | not built | | | see `signoff/pending` |

Other figures of the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| Training time (`training_cycles`, TX cycles at 2 GHz) | 168768 | 161728 | 166406 |
| Zero-skew code and codes per UI found by the logic | 23, 27 | 29, 21 | 35, 28 |
| Victim's trained codes: deskew, vref, trims, clock_vref | 24, 24, +1 and +1, 26 | 31, 22, +1 and +1, 24 | 35, 23, +1 and +1, 26 |
| Residual sampler offset at the trained trims, even and odd, pad-referred (schematic) | 2.12, 1.93 mV | 2.15, 2.08 mV | 2.46, 2.12 mV |
| Trained sampling instant, transistors less model, even and odd | 0.17, 0.07 ps | 0.31, 0.02 ps | 0.08, 0.01 ps |
| Energy by supply: serializer, driver rail, receiver, deskew line, clock path share (fJ/bit) | 9.7, 56.2, 19.3, 26.1, 8.0 | 7.9, 43.6, 17.8, 24.8, 6.8 | 12.0, 73.2, 23.6, 41.8, 9.9 |
| Lane deck CPU (`lane_cpu_s`, `cpu_s_per_bit`) | 481 s, 2.74 s/bit | 467 s, 2.66 s/bit | 501 s, 2.85 s/bit |
| Whole lane bench CPU, model bench included (`cpu_s`) | 701 s | 669 s | 730 s |

The whole sign-off of this design (`.ci/run` on a clean clone of commit 51de5a2, which runs the
unit tests and then `signoff run signoff/haglane.toml`) is recorded in `runs/signoff.txt`. It
ended `SIGNOFF OPEN` with every miss listed in `signoff/pending`, and both planted faults were
caught. It took 19 min 35 s of wall time on 8 cores and 57 CPU minutes, faults and the
doubled-wire stretch lane included. Its bench runs took 701, 669 and 730 CPU s for the lane
bench at tt, ss and ff, 201 s for the model bench at ss and 523 s for the logic bench, against
budgets of 12, 4 and 8 CPU minutes. The lane bench at ff and the logic bench are therefore
slightly over budget (`bench_cpu_budgets` in `signoff/pending`). The doubled-wire stretch lane
stopped in its block measurements and is not measured yet, which is listed there too.

Every leaf block also has its own testbench; `runs/blocks/` records each at tt, ss and ff with
its command and date, and the datasheet tabulates them.

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Python 3.11 with the
packages of `requirements.txt` (cocotb among them), and the `signoff` command that this machine
provides. `signoff` is the project's sign-off: it runs the benches at every corner, plants the
faults, and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means every miss is listed in `signoff/pending`, which `make` prints at the
end.

| Command | What it does |
|---|---|
| `make` | the whole sign-off as CI runs it: the unit tests, then `signoff run signoff/haglane.toml` |
| `make lane` | block measurements, training on the model, then the whole transistor lane at tt (`CORNER=ss` for another corner), printing each stage's figures as they exist |
| `make model` | the block measurements, the training and the 1e-16 contour, without the lane |
| `make logic` | the logic bench: every training case on the model in Icarus, and the reset test |
| `make block BLOCK=sampler CORNER=ss` | one block's own testbench at one corner, printing its figures |
| `make crossed` | every block testbench at the four crossed corners, records in `runs/crossed/` (about two CPU hours) |
| `make doubled` | every transistor bench at tt, ss and ff with wire loads doubled, records and the table of moves in `runs/doubled/` (`JOBS=3` runs three at once) |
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
| `tb/` | the cocotb logic bench around the model, its cases, and the Icarus reset and marker tests |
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
tt, ss and ff in `tests/cases/`, which `python3 -m haglane.blocks` generated, and the Icarus reset
test, which fails on any unknown output bit after reset.
