* haglane pulse responses: victim and neighbours at the victim's far pad
.param vt_sigma=0
.option rshunt=1e9
.include stimulus.spice
.include circuits/serializer8.inc
.include circuits/tx_lane.inc
.include channel/channel.sp

Vtx vdd_tx 0 {vdd}
Vq vddq_tx 0 {vddq}
Vrx vdd_rx 0 {vdd}

* victim transmitter and neighbour pads
Xtx vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 ck8 ck8b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_v ck2 vddq_tx vdd_tx 0 tx_lane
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
Xbias vbp vbn vdd_rx 0 bias
Xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vdd_rx 0 vref_dac
Xpre rpad_v vref cal calb vbp outp outn vdd_rx 0 preamp

.control
run
wrdata pads.txt v(rpad_v)
quit
.endc
.end
