* haglane clock path delay against deskew code, codes stepped while the clock runs
.param vt_sigma=0
.option rshunt=1e9
.include stimulus.spice
.include circuits/serializer8.inc
.include circuits/deser4.inc
.include circuits/tx_lane.inc
.include circuits/rx_bit.inc
.include circuits/clock_path.inc
.include channel/channel.sp

Vclk vdd_clk 0 {vdd}
Vqclk vddq_clk 0 {vddq}
Vrx vdd_rx 0 {vdd}

* forwarded clock, line and clock path
Xtxc fcon 0 fcon 0 fcon 0 fcon 0 ck8 ck8b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_c ck2c vddq_clk vdd_clk 0 tx_lane
Xchc tpad_c rpad_c 0 channel_single
Xrpad_c rpad_c 0 pad
Xterm_c rpad_c 0 termination
Xcvref cv0 cv1 cv2 cv3 cv4 cv5 cvref vdd_clk 0 vref_dac
Xclk rpad_c cvref vbp rst_rx spine rclk vdd_clk 0 clock_path

* deskew line loaded by a quiet receiver
Xbias vbp vbn vdd_rx 0 bias
Xdsk spine dc0 dc1 dc2 dg0 dg1 dg2 dg3 dg4 dg5 dg6 clk clkb vdd_rx 0 deskew_line
Xrx rpad_v vc0 vc1 vc2 vc3 vc4 vc5 cal calb vbp clk clkb rst_rx te0 te1 te2 te3 te4 te5
+ to0 to1 to2 to3 to4 to5 rclk q0 q1 q2 q3 q4 q5 q6 q7 vdd_rx 0 rx_bit

.control
run
wrdata clock.txt v(rpad_c) v(clk) v(clkb)
quit
.endc
.end
