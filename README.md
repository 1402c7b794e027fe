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

The figures are recorded under ``runs/`` with the command and date of each run.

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
| `runs/` | recorded runs: every block testbench at tt, ss and ff, and the whole sign-off |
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

The logic bench (`python3 tb/logic_bench.py`) runs the training cases on the model parameters of
tt, ss and ff in `tests/cases/`, which `python3 -m haglane.blocks` generated, and the Icarus reset
test, which fails on any unknown output bit after reset.
