* haglane model: neighbour pulses from the product's driver
.param vt_sigma=0
.option rshunt=1e9 klu
.include stimulus.spice
.include circuits/serializer8.inc
.include circuits/tx_lane.inc
.include channel/channel.sp

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}

* three transmitters, each fed like the victim from its own bench clock
Xtx vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 ck8 ck8b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_v ck2 vddq vdd 0 tx_lane
Xtxa va0 va1 va2 va3 va4 va5 va6 va7 ck8_a ck8b_a rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_a ck2a vddq vdd 0 tx_lane
Xtxb vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 ck8_b ck8b_b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_b ck2b vddq vdd 0 tx_lane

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

.control
run
wrdata aggressors.txt v(tpad_v) v(tpad_a) v(tpad_b) v(rpad_v)
quit
.endc
.end
