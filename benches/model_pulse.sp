* haglane model: victim and neighbour pulses, forwarded clock and clock path
.param vt_sigma=0
.option rshunt=1e9 klu
.include stimulus.spice
.include circuits/serializer8.inc
.include circuits/tx_lane.inc
.include circuits/clock_path.inc
.include channel/channel.sp

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* victim transmitter and neighbour pads
Xtx vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 ck8 ck8b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_v ck2 vddq vdd 0 tx_lane
Xtpad_a tpad_a 0 pad
Xtpad_b tpad_b 0 pad

* interposer and far-end pins, the victim's loaded by its preamplifier
Xch tpad_a tpad_v tpad_b rpad_a rpad_v rpad_b 0 channel
Xrpad_a rpad_a 0 pad
Xterm_a rpad_a 0 termination
Xrpad_b rpad_b 0 pad
Xterm_b rpad_b 0 termination
Xrpad_v rpad_v 0 pad
Xterm_v rpad_v 0 termination
Xbias vbp vbn vdd 0 bias
Xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vdd 0 vref_dac
Xpre rpad_v vref cal calb vbp outp outn vdd 0 preamp

* forwarded clock on its own transmitter and line
Xtxc fcon 0 fcon 0 fcon 0 fcon 0 ck8 ck8b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_c ck2c vddq vdd 0 tx_lane
Xchc tpad_c rpad_c 0 channel_single
Xrpad_c rpad_c 0 pad
Xterm_c rpad_c 0 termination

* clock path, with the reference receiver's line as the spine's 17th input
Xcvref cv0 cv1 cv2 cv3 cv4 cv5 cvref vdd 0 vref_dac
Xclk rpad_c cvref vbp rst_rx spine rclk duty vdd 0 clock_path
* The detector's spine average starts at half the supply, where the running clock holds it.
.ic v(xclk.xduty.pole_p)={vdd/2} v(xclk.xduty.average_p)={vdd/2}
Xreference_line spine vdd 0 line_input

* reference receiver's preamplifier on the clock pad, on the victim's reference, which has the same code
Xrpre rpad_c vref cal calb vbp routp routn vdd 0 preamp

.control
run
wrdata pulse.txt v(tpad_v) v(tpad_a) v(tpad_b) v(rpad_v) v(rpad_c) v(cvref) v(spine) v(vbp)
quit
.endc
.end
