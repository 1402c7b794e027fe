* haglane offset: clock receiver duty-cycle error with mismatch
.param vt_sigma=11m
.option rshunt=1e9 klu
.include stimulus.spice

Vdd vdd 0 {vdd}

* forwarded clock pad
Rpad pad_src pad 50
Xpad pad 0 pad
Xterm pad 0 termination

* receiver with its clock_vref ladder at code 24
* The bias instance has the offset deck's name, so it carries the same draws, since one bias
* feeds the preamplifier and the clock receiver in the lane.
Xbias vbp vbn vdd 0 bias
Xcvref cv0 cv1 cv2 cv3 cv4 cv5 cvref vdd 0 vref_dac
Xreceiver pad cvref vbp rx_out rx_outb vdd 0 clock_receiver

* first two spine stages as the receiver's load
Xfirst1 rx_out spine_mid vdd 0 clock_buffer
Xfirst2 rx_out spine_mid vdd 0 clock_buffer
Xfirst3 rx_out spine_mid vdd 0 clock_buffer
Xfirst4 rx_out spine_mid vdd 0 clock_buffer
Xsecond1 spine_mid spine vdd 0 clock_buffer
Xsecond2 spine_mid spine vdd 0 clock_buffer
Xsecond3 spine_mid spine vdd 0 clock_buffer
Xsecond4 spine_mid spine vdd 0 clock_buffer
Xsecond5 spine_mid spine vdd 0 clock_buffer
Xsecond6 spine_mid spine vdd 0 clock_buffer
Xsecond7 spine_mid spine vdd 0 clock_buffer
Xsecond8 spine_mid spine vdd 0 clock_buffer
Xsecond9 spine_mid spine vdd 0 clock_buffer
Xsecond10 spine_mid spine vdd 0 clock_buffer
Xsecond11 spine_mid spine vdd 0 clock_buffer
Xsecond12 spine_mid spine vdd 0 clock_buffer
Xsecond13 spine_mid spine vdd 0 clock_buffer
Xsecond14 spine_mid spine vdd 0 clock_buffer
Xsecond15 spine_mid spine vdd 0 clock_buffer
Xsecond16 spine_mid spine vdd 0 clock_buffer
Cw_spine_mid spine_mid 0 {2f*wire_scale}
Cw_spine spine 0 {17*2f*wire_scale}

.control
run
wrdata clock.txt v(pad) v(cvref) v(rx_out) v(spine) v(vbp)
quit
.endc
.end
