* clock_path
.subckt clock_path pad vref vbp rst spine rclk vdd vss

* receiver, its complement output unused
Xreceiver pad vref vbp rx_out rx_outb vdd vss clock_receiver

* spine, 4 then 16 clock_buffer copies in parallel, non-inverting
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

* retime clock, the spine divided by 4 and reset with every bit's dividers
Xrtap spine rtapb vdd vss clock_buffer
Xrtap2 rtapb rtap vdd vss clock_buffer
Xrdiv2 rtap rtapb rst rhalf rhalfb vdd vss divider2
Xrdiv4 rhalf rhalfb rst rclk rclkb vdd vss divider2

* other 15 pins, each a line's input stage with a second copy as its first-node load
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
Cw_rtap rtap vss {2f*wire_scale}
Cw_rtapb rtapb vss {2f*wire_scale}
Cw_rhalf rhalf vss {2f*wire_scale}
Cw_rhalfb rhalfb vss {2f*wire_scale}
Cw_rclk rclk vss {2f*wire_scale}
Cw_spine_mid spine_mid vss {2f*wire_scale}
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
