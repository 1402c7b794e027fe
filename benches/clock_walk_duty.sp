* haglane clock walk: spine duty cycle of one receiver sample at one clock_vref code
.param vt_sigma=11m
.option rshunt=1e9 klu
.include stimulus.spice
.include circuits/clock_path.inc

Vdd vdd 0 {vdd}

* forwarded clock pad
Rpad pad_src pad 50
Xpad pad 0 pad
Xterm pad 0 termination

* receiver and its clock_vref ladder, named as in the offset bench so they carry its draws
Xbias vbp vbn vdd 0 bias
Xcvref cv0 cv1 cv2 cv3 cv4 cv5 cvref vdd 0 vref_dac
Xreceiver pad cvref vbp rx_out rx_outb vdd 0 clock_receiver

* spine with the line under test's input in place of the line
Xspine rx_out spine rtap rtapb vdd 0 clock_spine
Xline spine vdd 0 line_input

.control
run
wrdata duty.txt v(spine) v(rtap)
quit
.endc
.end
