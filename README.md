# haglane

haglane is the host-side data slice of an HBM-style interface over a silicon interposer: 16 DQ
pins and a forwarded clock at 16 Gb/s per pin, designed on the ASAP7 predictive FinFET kit at
0.7 V. The link is short, wide and unequalised. Each pin has its own sampling-clock delay
(deskew) and its own reference, set by a two-dimensional eye scan after the samplers' offsets are
trimmed. The circuits are hand-written SPICE subcircuits, the channel is a scikit-rf model
exported to ngspice, and the benches and measurements are Python around plain ngspice decks.

```
 word 8b @ 2 GHz -> serializer8 (dlatch, mux2, divider2) -> driver -> pad -> channel (3 coupled lines)
                                                                               |
                               vref_dac -> preamp (PMOS in, CAL) <- pad + termination
                                               | outp/outn
                         sampler even (clk)         sampler odd (clkb)   <- deskew_line <- spine
                               |                         |                                  ^
                            deser4                    deser4                                |
                               +-----> retime (2 GHz from the spine) -> word to the logic   |
 forwarded clock: serializer8 (1010) -> driver -> pad -> line -> pad -> clock_receiver -> clock_buffer spine
```

## Results

All figures are from the transistor schematic in ngspice, from one whole sign-off run
(`signoff run signoff/haglane.toml`) of this design; the figure names are those the lane bench
prints. No figure comes from the statistical model, which is not built yet. A short run proves
no low error rate: the bit count is the number of bits compared after settling.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bit errors, PRBS7 at 16 Gb/s, neighbours switching (`bit_errors`) | 0 of 136 | not measured (1) | not measured (2) | 0, at least 127 compared |
| Pad eye height (`pad_eye_mv`) | 155.7 mV | not measured (1) | not measured (2) | at least 90 mV at ss |
| Pad eye width (`pad_eye_ui`) | 0.891 UI | not measured (1) | not measured (2) | at least 0.55 UI at ss |
| Energy (`pj_per_bit`) | 0.117 pJ/bit | | | at most 0.8 (stretch 0.5) at tt |
| First-cut eye from the pulse responses (`first_cut_eye_mv`, `_ui`) | 156 mV, 0.944 UI | 121 mV, 0.866 UI | not measured (2) | |
| Pad-to-decision delay (`pad_to_decision_ps`) | -3.7 ps | 2.7 ps | | |
| Nominal sampler offsets, even and odd, pad-referred | -0.77, -0.27 mV | -0.12, 0.38 mV | | |
| Deskew code sweep with the clock running: range, largest step, reversals | 140.4 ps, 3.03 ps, 1 | 156.6 ps, 4.87 ps, 0 | not measured (2) | |
| Chosen codes: deskew, vref, trims | 28, 22, 0 and 0 | 35, 21, 0 and 0 | | |
| Even less odd sampling-time difference (`even_odd_skew_ps`) | 4.81 ps | -0.90 ps | | |

(1) The ss lane run stops at the word read: the retime clock gave 15 of the 17 cycles that the
comparison needs after settling. (2) In the recorded run the ff code sweep was stopped after
40 minutes of CPU, a limit the bench no longer sets.

Energy at tt by supply, in fJ/bit: serializer and pre-driver 9.8, driver rail 56.0, receiver
16.1, deskew line 28.0, one sixteenth of the clock path 6.9.

The whole sign-off run took 77 minutes of wall time on 8 cores, with the three corners and the
doubled-wire stretch case side by side; the lane deck alone costs about 6.8 CPU seconds per
simulated bit (1669 s for 246 UI at tt). That is well over the 30 minutes CI aims at, and the
code sweep is the largest part.

## Using it

You need ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 and the `signoff` command that
this machine provides. `signoff` is the project's sign-off: it runs the benches at every corner
and holds each figure to the specification. Only its last line `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means every miss is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `pip install -r requirements.txt` | the Python packages the model and benches import |
| `make lane` | the whole transistor lane at tt (`CORNER=ss` for another corner), printing its figures |
| `make test` | everything CI runs: the unit tests, then `signoff run signoff/haglane.toml` |
| `make channel` | regenerates `channel/channel.sp` from its RLGC values |
| `python3 -m channel.check --dir build/channel` | the channel's loss, crosstalk and pulse agreement |

The limits are the specification's, copied from the project's locked limits file into
`signoff/haglane.limits.toml`. `.ci/run` installs what the tests use and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one leaf block per `.sp` file; parents (`serializer8`, `deser4`, `tx_lane`, `rx_bit`, `clock_path`) as `.inc` files |
| `channel/` | the generator of the interposer model, the generated ngspice model and its check |
| `benches/` | ngspice decks: block testbenches and the lane decks |
| `haglane/` | the lane bench, the measurements, the first-cut eye and the bench sources |
| `tests/` | unit tests of the measurements and the lane's helpers |
| `signoff/` | the sign-off configuration, the limits and the list of open items |
| `doc/` | design review, design notes and plots |

## How the lane bench works

The lane bench (`python3 -m haglane.lane`) runs at one corner through the header and netlist
that the sign-off gives it. It first measures the blocks it needs:

1. the pad-to-decision delay of the preamplifier and samplers, and their pad-referred offsets,
   from a front-end deck with a stepped and then a ramped pad;
2. the victim's pulse response and each neighbour's far-end crosstalk pulse at the victim's
   far pad, through the real serializer, driver, pads and channel;
3. the sampling clock's delay at every deskew code, with the code stepped one step at a time
   while the forwarded clock runs.

From these it builds a first-cut eye of the PRBS7 pattern with both neighbours, and picks the
reference code, the deskew code and the trims. Until the training logic exists, this Python
search stands in for it, and `signoff/pending` says so. It then runs the whole transistor lane
with those codes and compares the retimed words with the bits sent.

No ideal source, switch, delay or amplifier sits in or between the blocks of the lane. The bench
feeds the 8 GHz clock, resets and data words through series resistors with 12 ps edges, and the
neighbours are bench drivers with a 50 ohm source and uncorrelated PRBS7 phases.
