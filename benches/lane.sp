* haglane lane: one victim pin, both neighbours, forwarded clock
.param vt_sigma=0
.option rshunt=1e9
* KLU saves a tenth of the run here, but it breaks .noise, so no lane deck may run one
.option klu
.include stimulus.spice
.include circuits/serializer8.inc
.include circuits/deser4.inc
.include circuits/tx_lane.inc
.include circuits/rx_bit.inc
.include circuits/clock_path.inc
.include channel/channel.sp

* supplies, one for each part of the energy figure
Vtx vdd_tx 0 {vdd}
Vq vddq_tx 0 {vddq}
Vrx vdd_rx 0 {vdd}
Vdsk vdd_dsk 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vqclk vddq_clk 0 {vddq}

* victim transmitter
Xtx vd0 vd1 vd2 vd3 vd4 vd5 vd6 vd7 ck8 ck8b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_v ck2 vddq_tx vdd_tx 0 tx_lane

* neighbour pads, driven by the bench
Xtpad_a tpad_a 0 pad
Xtpad_b tpad_b 0 pad

* interposer and far-end pins of the neighbours
Xch tpad_a tpad_v tpad_b rpad_a rpad_v rpad_b 0 channel
Xrpad_a rpad_a 0 pad
Xterm_a rpad_a 0 termination
Xrpad_b rpad_b 0 pad
Xterm_b rpad_b 0 termination

* forwarded clock on its own driver and line
Xtxc fcon 0 fcon 0 fcon 0 fcon 0 ck8 ck8b rst_tx en0 en1 en2 en3 en4 en5 en6 en7
+ tpad_c ck2c vddq_clk vdd_clk 0 tx_lane
Xchc tpad_c rpad_c 0 channel_single
Xrpad_c rpad_c 0 pad
Xterm_c rpad_c 0 termination
Xcvref cv0 cv1 cv2 cv3 cv4 cv5 cvref vdd_clk 0 vref_dac
Xclk rpad_c cvref vbp rst_rx spine rclk duty vdd_clk 0 clock_path
* The detector's spine average starts at half the supply, where the running clock holds it.
.ic v(xclk.xduty.pole_p)={vdd/2} v(xclk.xduty.average_p)={vdd/2}

* reference receiver's preamplifier on the clock pad
Xrvref rv0 rv1 rv2 rv3 rv4 rv5 rvref vdd_clk 0 vref_dac
Xrpre rpad_c rvref cal calb vbp routp routn vdd_clk 0 preamp

* victim receiver with its own deskew line
Xbias vbp vbn vdd_rx 0 bias
Xdsk spine dc0 dc1 dc2 dg0 dg1 dg2 dg3 dg4 dg5 dg6 clk clkb vdd_dsk 0 deskew_line
Xrx rpad_v vc0 vc1 vc2 vc3 vc4 vc5 cal calb vbp clk clkb rst_rx te0 te1 te2 te3 te4 te5
+ to0 to1 to2 to3 to4 to5 rclk q0 q1 q2 q3 q4 q5 q6 q7 vdd_rx 0 rx_bit

.control
* keep every node of the held operating point for the run's node sets
* Where gmin and source stepping lose the held point, ngspice falls back on a transient from zero.
* Its default 100 ns step fails on this deck, so it steps 5 ps over 5 ns with the supplies ramped in
* the first 1 ns, and every latch settles into one of its own states.
if rest_run > 0
  optran 1 1 1 5p 5n 1n
  run
  write rest.raw
  quit
end

save v(rpad_v) v(rpad_c) v(tpad_v) v(tpad_a) v(tpad_b) v(ck8) v(clk) v(clkb) v(rclk) v(xrx.qe) v(xrx.qo)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save i(vtx) i(vq) i(vrx) i(vdsk) i(vclk) i(vqclk)

* run in steps, leaving a line in progress.txt at each
let mark = progress_step
stop when time > $&mark
run
let now = time[length(time)-1]
while now > mark
  echo "$&now" >> progress.txt
  if now >= run_stop
    break
  end
  delete all
  let mark = mark + progress_step
  stop when time > $&mark
  resume
  let now = time[length(time)-1]
end

wrdata pads.txt v(rpad_v) v(rpad_c) v(tpad_v) v(tpad_a) v(tpad_b)
wrdata words.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rclk)
wrdata clocks.txt v(ck8) v(clk) v(clkb) v(rclk)
wrdata samplers.txt v(xrx.qe) v(xrx.qo)
wrdata supplies.txt i(vtx) i(vq) i(vrx) i(vdsk) i(vclk) i(vqclk)
quit
.endc
.end
