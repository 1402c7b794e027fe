* haglane clock walk: clock receiver with mismatch, spine and one deskew line, codes walked up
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

* spine and the line under test, controls from the bench flops in the stimulus
Xspine rx_out spine rtap rtapb vdd 0 clock_spine
Xline spine c0 c1 c2 g0 g1 g2 g3 g4 g5 g6 clk clkb vdd 0 deskew_line

* samplers less their trim banks (sampler_load in the stimulus), inputs held apart
Vinp inp 0 0.26
Vinn inn 0 0.24
Xeven inp inn clk 0 0 0 0 0 0 qe qeb vdd 0 sampler_load
Xodd inp inn clkb 0 0 0 0 0 0 qo qob vdd 0 sampler_load

* first divider of each deserialiser
Xdiv_even clk clkb rst_rx div_even div_evenb vdd 0 divider2
Xdiv_odd clkb clk rst_rx div_odd div_oddb vdd 0 divider2
Cw_div_even div_even 0 {2f*wire_scale}
Cw_div_evenb div_evenb 0 {2f*wire_scale}
Cw_div_odd div_odd 0 {2f*wire_scale}
Cw_div_oddb div_oddb 0 {2f*wire_scale}

.control
run
wrdata walk.txt v(spine) v(clk) v(clkb) v(div_even) v(div_odd)
rusage totiter traniter tranpoints
quit
.endc
.end
