* rx_bit
.subckt rx_bit pad vc0 vc1 vc2 vc3 vc4 vc5 cal calb vbp clk clkb rst
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 rclk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* receive pad and termination
Xpad pad vss pad
Xterm pad vss termination

* reference and preamplifier
Xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vdd vss vref_dac
Xpre pad vref cal calb vbp outp outn vdd vss preamp

* even sampler on clk, odd sampler on clkb
Xeven outp outn clk te0 te1 te2 te3 te4 te5 qe qeb vdd vss sampler
Xodd outp outn clkb to0 to1 to2 to3 to4 to5 qo qob vdd vss sampler

* 1:4 per sampler, each on its own sampling clock
Xdese qe clk clkb rst e0 e1 e2 e3 vdd vss deser4
Xdeso qo clkb clk rst o0 o1 o2 o3 vdd vss deser4

* word to the logic, interleaved even and odd
Xret e0 o0 e1 o1 e2 o2 e3 o3 rclk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss retime

* routing between the blocks
Cw_vref vref vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_qe qe vss {0.15f*wire_scale}
Cw_qo qo vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_e0 e0 vss {0.15f*wire_scale}
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_e3 e3 vss {0.15f*wire_scale}
Cw_o0 o0 vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_o2 o2 vss {0.15f*wire_scale}
Cw_o3 o3 vss {0.15f*wire_scale}
.ends rx_bit
