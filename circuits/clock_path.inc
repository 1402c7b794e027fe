* clock_path
.subckt clock_path pad vref vbp c0 c1 c2 g0 g1 g2 g3 g4 g5 g6 clk clkb spine vdd vss

* receiver
Xreceiver pad vref vbp rx_out rx_outb vdd vss clock_receiver

* spine, two inverting stages of parallel clock_buffer copies
Xfirst1 rx_out spine_mid vdd vss clock_buffer
Xfirst2 rx_out spine_mid vdd vss clock_buffer
Xfirst3 rx_out spine_mid vdd vss clock_buffer
Xfirst4 rx_out spine_mid vdd vss clock_buffer
Xsecond1 spine_mid spine vdd vss clock_buffer
Xsecond2 spine_mid spine vdd vss clock_buffer
Xsecond3 spine_mid spine vdd vss clock_buffer
Xsecond4 spine_mid spine vdd vss clock_buffer
Xsecond5 spine_mid spine vdd vss clock_buffer
Xsecond6 spine_mid spine vdd vss clock_buffer
Xsecond7 spine_mid spine vdd vss clock_buffer
Xsecond8 spine_mid spine vdd vss clock_buffer
Xsecond9 spine_mid spine vdd vss clock_buffer
Xsecond10 spine_mid spine vdd vss clock_buffer
Xsecond11 spine_mid spine vdd vss clock_buffer
Xsecond12 spine_mid spine vdd vss clock_buffer
Xsecond13 spine_mid spine vdd vss clock_buffer
Xsecond14 spine_mid spine vdd vss clock_buffer
Xsecond15 spine_mid spine vdd vss clock_buffer
Xsecond16 spine_mid spine vdd vss clock_buffer

* the receiver's complement sees the same load as its true output
Xbalance1 rx_outb balance vdd vss clock_buffer
Xbalance2 rx_outb balance vdd vss clock_buffer
Xbalance3 rx_outb balance vdd vss clock_buffer
Xbalance4 rx_outb balance vdd vss clock_buffer

* victim deskew line
Xline spine c0 c1 c2 g0 g1 g2 g3 g4 g5 g6 clk clkb vdd vss deskew_line

* the other 15 pins: a line's input stage, loaded by a copy of itself as its first node is
Xpin2 spine pin2 vdd vss clock_buffer
Xpin2_load pin2 pin2_load vdd vss clock_buffer
Xpin3 spine pin3 vdd vss clock_buffer
Xpin3_load pin3 pin3_load vdd vss clock_buffer
Xpin4 spine pin4 vdd vss clock_buffer
Xpin4_load pin4 pin4_load vdd vss clock_buffer
Xpin5 spine pin5 vdd vss clock_buffer
Xpin5_load pin5 pin5_load vdd vss clock_buffer
Xpin6 spine pin6 vdd vss clock_buffer
Xpin6_load pin6 pin6_load vdd vss clock_buffer
Xpin7 spine pin7 vdd vss clock_buffer
Xpin7_load pin7 pin7_load vdd vss clock_buffer
Xpin8 spine pin8 vdd vss clock_buffer
Xpin8_load pin8 pin8_load vdd vss clock_buffer
Xpin9 spine pin9 vdd vss clock_buffer
Xpin9_load pin9 pin9_load vdd vss clock_buffer
Xpin10 spine pin10 vdd vss clock_buffer
Xpin10_load pin10 pin10_load vdd vss clock_buffer
Xpin11 spine pin11 vdd vss clock_buffer
Xpin11_load pin11 pin11_load vdd vss clock_buffer
Xpin12 spine pin12 vdd vss clock_buffer
Xpin12_load pin12 pin12_load vdd vss clock_buffer
Xpin13 spine pin13 vdd vss clock_buffer
Xpin13_load pin13 pin13_load vdd vss clock_buffer
Xpin14 spine pin14 vdd vss clock_buffer
Xpin14_load pin14 pin14_load vdd vss clock_buffer
Xpin15 spine pin15 vdd vss clock_buffer
Xpin15_load pin15 pin15_load vdd vss clock_buffer
Xpin16 spine pin16 vdd vss clock_buffer
Xpin16_load pin16 pin16_load vdd vss clock_buffer

* wire loads
Cw_spine_mid spine_mid vss {2f*wire_scale}
Cw_balance balance vss {2f*wire_scale}
Cw_branch1 spine vss {2f*wire_scale}
Cw_branch2 spine vss {2f*wire_scale}
Cw_branch3 spine vss {2f*wire_scale}
Cw_branch4 spine vss {2f*wire_scale}
Cw_branch5 spine vss {2f*wire_scale}
Cw_branch6 spine vss {2f*wire_scale}
Cw_branch7 spine vss {2f*wire_scale}
Cw_branch8 spine vss {2f*wire_scale}
Cw_branch9 spine vss {2f*wire_scale}
Cw_branch10 spine vss {2f*wire_scale}
Cw_branch11 spine vss {2f*wire_scale}
Cw_branch12 spine vss {2f*wire_scale}
Cw_branch13 spine vss {2f*wire_scale}
Cw_branch14 spine vss {2f*wire_scale}
Cw_branch15 spine vss {2f*wire_scale}
Cw_branch16 spine vss {2f*wire_scale}
.ends clock_path
