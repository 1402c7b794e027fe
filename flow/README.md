# Training logic through OpenROAD

The training logic (`rtl/`, top `haglane_logic`) is taken through the stock
OpenROAD-flow-scripts in `$FLOW_HOME` on its ASAP7 platform, from synthesis to detailed routing.
`config.mk` and `constraint.sdc` drive it in the manner of the flow's own small designs, and
`run.sh` runs it, extracts the routed parasitics and times the layout at the slow and fast
corners, one corner at a time. The flow bench (`python3 -m haglane.flow`) runs `run.sh` in a clean
work folder and prints the figures that the sign-off judges.

## Running it

You need `$FLOW_HOME` set to the flow's folder, and Yosys and OpenROAD on the path.

| Command | What it does |
|---|---|
| `make flow` | the whole flow and its figures in `build/runs/flow`, outside the sign-off |
| `flow/run.sh WORK 2` | the flow alone in `WORK` on two threads, without reading the figures |

The flow uses two threads. Results, reports and logs follow the flow's own layout under the work
folder (`results/asap7/haglane/base/` and so on). The routed layout is `5_route.odb`, its
parasitics `haglane.spef` and its picture `haglane_layout.png`, all in the results folder.
None of them is committed except the picture, reduced to 64 colours, as `doc/flow_layout.png`.

## Corners and repair

Synthesis maps to the slow libraries (`CORNER = WC`). Placement, the clock tree and timing
repair see both the slow and the fast libraries of the kit (`CORNERS = slow fast`, with
`$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)`), with a hold margin of 10 ps. The kit's slow
libraries are characterised at 0.63 V and 100 C and its fast ones at 0.77 V and 0 C, both beyond
the slice's own ss and ff corners.

Timing is repaired once, after the clock tree is built, by `post_cts.tcl`, which reads the
constraints again with the clocks propagated. Setup is repaired on the worst path only, and hold
is repaired everywhere afterwards, even where a path also misses setup, because a hold miss fails
at any clock rate. The flow's repair after global routing is skipped.

To keep the CPU time down, placement is for wire length only, the synthesis buffers are removed
instead of repairing timing before placement, the detailed router reuses the pin access points
found for global routing, and fill and the stage reports are skipped. The flow's final report
and GDS stage are not run, because the figures come from `extract.tcl` and `timing.tcl`.
The flow's `make lvs` fails as installed, so no LVS is run on this layout.

## Constraints

The SDC is in ps and fF.

| Clock | Port | Period | Source |
|---|---|---|---|
| `tx` | `clk_tx` | 500 ps | the serializers' ck2 |
| `tx_word` | `clk_tx_word` | 1000 ps | divided from `clk_tx` outside the logic |
| `rx` | `clk_rx` | 500 ps | the retime clock |
| `rx_word` | `clk_rx_word` | 1000 ps | divided from `clk_rx` outside the logic |

The word clocks are generated clocks of their 2 GHz ports, delayed by the divider's clock to
output (16 ps early, 33 ps late, from the divider2 bench at ff and ss).

| Ports | Constraint | Reason |
|---|---|---|
| `rx_word` | input, 51 ps max and 27 ps min from `rx` | the retime flops' clock to output at ss and ff |
| `tx_word`, `clock_word` | output, 28 ps before the fall of `tx` | the serializers' first latches close on the ck2 fall and need the dlatch setup at ss |
| `tx_data`, `reg_*`, `busy`, `done`, `rx_data` | 200 ps outside, on the word clock of their domain | a fifth of the word period, as in the flow's small designs |
| `deskew_c`, `deskew_g` | 100 ps from the register's clock | the deskew bench shows that control bits skewed by 130 ps do no harm |
| other analog settings, `cal`, `rx_reset` | 500 ps from the register's clock | they change only while no window is counted |
| TX to RX and RX to TX | 1000 ps, no hold check | handshakes and two-flop synchronisers |
| `rst_n` | 1000 ps, no hold check | asserts asynchronously, released through synchronisers |

Every cell and net is derated by 5 % early and late.

## Figures

The bench prints these names, one per line.

| Name | Meaning |
|---|---|
| `setup_slack_ps`, `hold_slack_ps` | worst over the slow and fast corners, routed |
| `setup_slack_slow_ps`, `setup_slack_fast_ps`, `hold_slack_slow_ps`, `hold_slack_fast_ps` | each corner |
| `route_violations` | left by the detailed router |
| `unconstrained_endpoints_slow`, `unconstrained_endpoints_fast` | from `check_setup` |
| `synth_cells`, `synth_area_um2` | Yosys's count and area after synthesis |
| `cells`, `area_um2`, `utilisation_pct` | instances and area of the routed layout, taps and buffers included |
| `cpu_s` | the whole flow, every child process included |

Each corner is timed in its own OpenROAD session that loads only that corner's libraries, the
routed layout, the SDC and the extracted SPEF. The bench fails when a step fails, when a report
is missing or cut short, when a slack line cannot be read or disagrees with the worst path that
follows it, and when a loaded net has no parasitics.

## Limits

The routed logic is 61,237 instances, and on two threads the detailed router takes about
three CPU hours, so the flow is far over its budget of 12 CPU minutes. For that reason the flow
bench is not a bench of the sign-off yet: one run takes more CPU time than the whole sign-off is
allowed, and its planted fault would run it a second time. Its rows stay open in
`signoff/pending` with the figures of the last `make flow` run. After the clock tree the logic
misses setup by about 1.5 ns at the slow corner and by about 220 ps at the fast corner, the TX words reach the serializers late, and the deskew control
bits leave the logic later than their budget. The section "OpenROAD flow" of the design notes
gives the figures and causes.
