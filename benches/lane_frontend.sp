* haglane front end: pad-to-decision delay and sampler offsets
.param vt_sigma=0
.option rshunt=1e9
.include stimulus.spice
.include circuits/deser4.inc
.include circuits/rx_bit.inc

Vrx vdd_rx 0 {vdd}
Vrclk rclk 0 0
Xbias vbp vbn vdd_rx 0 bias
Xrx pad vc0 vc1 vc2 vc3 vc4 vc5 cal calb vbp clk clkb rst_rx te0 te1 te2 te3 te4 te5
+ to0 to1 to2 to3 to4 to5 rclk q0 q1 q2 q3 q4 q5 q6 q7 vdd_rx 0 rx_bit

.control
run
wrdata frontend.txt v(pad) v(xrx.vref) v(xrx.qe) v(xrx.qo)
quit
.endc
.end
