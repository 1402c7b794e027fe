* clock_path testbench
* cells: bias clock_receiver clock_buffer divider2 deskew_line pad termination duty_detector
.param vt_sigma=0
.param code=0
.option rshunt=1e9
.include circuits/clock_path.inc

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

Vpath vdd 0 {vdd}
Vline vline 0 {vdd}
Vbench vb 0 {vdd}

* bias and clock_vref, the reference through the ladder's output resistance
Xbias vbp vbn vb 0 bias
Vcvref cvref_src 0 0.095
Rcvref cvref_src cvref {5k*rscale}

* forwarded clock after the channel: 0 to 190 mV at the pad, 25 ps 20-80 edges, 50 ohm
Vpad src 0 pulse(0 0.38 50p 41.7p 41.7p 20.8p 125p)
Rsrc src pad {50*rscale}
Xpad pad 0 pad
Xterm pad 0 termination

* divider reset, released while the clock is still held low
Vrst nrst 0 pwl(0 0 20p 0 32p {vdd})
Xrst nrst rst vb 0 drive
Cw_rst rst 0 {0.15f*wire_scale}

* code bits, groups in thermometer order
Vc0 c0 0 {vdd*(code - 2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vg0 g0 0 {floor(code/8) > 0 ? vdd : 0}
Vg1 g1 0 {floor(code/8) > 1 ? vdd : 0}
Vg2 g2 0 {floor(code/8) > 2 ? vdd : 0}
Vg3 g3 0 {floor(code/8) > 3 ? vdd : 0}
Vg4 g4 0 {floor(code/8) > 4 ? vdd : 0}
Vg5 g5 0 {floor(code/8) > 5 ? vdd : 0}
Vg6 g6 0 {floor(code/8) > 6 ? vdd : 0}

* clock path and the victim's deskew line on its own supply
Xpath pad cvref vbp rst spine rclk duty vdd 0 clock_path
Xline spine c0 c1 c2 g0 g1 g2 g3 g4 g5 g6 clk clkb vline 0 deskew_line

* The detector's spine average starts at half the supply, where it sits once the clock has run
* for some 40 ns. From the operating point's static spine it would load the spine unevenly here.
.ic v(xpath.xduty.pole_p)={vdd/2} v(xpath.xduty.average_p)={vdd/2}

* samplers and dividers on clk and clkb, retime flops on rclk
Xload clk sink vb 0 drive fins=8
Xloadb clkb sinkb vb 0 drive fins=8
Xretime rclk retime vb 0 drive fins=6

.option klu
.save v(vdd) v(pad) v(spine) v(xline.n4) v(xline.n8) v(xline.n12) v(clk) v(clkb) i(vpath) i(vline)
.save @n.xpath.xreceiver.ntail[ids] @n.xpath.xreceiver.nctail_p[ids] @n.xpath.xreceiver.nttail_p[ids] @n.xpath.xreceiver.nhold_tp[ids]
.save @n.xpath.xreceiver.nhold_cp[ids] @n.xpath.xreceiver.nout_p[ids] @n.xpath.xreceiver.noutb_p[ids] @n.xpath.xreceiver.npull_t_1[ids]
.save @n.xpath.xreceiver.npull_t_2[ids] @n.xpath.xreceiver.npull_t_3[ids] @n.xpath.xreceiver.npull_t_4[ids] @n.xpath.xreceiver.npull_t_5[ids]
.save @n.xpath.xreceiver.npull_t_6[ids] @n.xpath.xreceiver.npull_c_1[ids] @n.xpath.xreceiver.npull_c_2[ids] @n.xpath.xreceiver.npull_c_3[ids]
.save @n.xpath.xreceiver.npull_c_4[ids] @n.xpath.xreceiver.npull_c_5[ids] @n.xpath.xreceiver.npull_c_6[ids] @n.xpath.xreceiver.nlatch_t_1[ids]
.save @n.xpath.xreceiver.nlatch_t_2[ids] @n.xpath.xreceiver.nlatch_t_3[ids] @n.xpath.xreceiver.nlatch_t_4[ids] @n.xpath.xreceiver.nlatch_c_1[ids]
.save @n.xpath.xreceiver.nlatch_c_2[ids] @n.xpath.xreceiver.nlatch_c_3[ids] @n.xpath.xreceiver.nlatch_c_4[ids]
.save @n.xpath.xspine.xfirst1.np[ids] @n.xpath.xspine.xsecond1.np[ids]
.save @n.xpath.xspine.xlines.np_input[ids] @n.xpath.xspine.xlines.np_stage[ids]
.save @r.xpath.xduty.rload_first_m[i] @r.xpath.xduty.rload_first_p[i] @r.xpath.xduty.rload_second_m[i] @r.xpath.xduty.rload_second_p[i]
.save @n.xpath.xduty.nmirror_d_1[ids] @n.xpath.xduty.nmirror_d_2[ids] @n.xpath.xduty.nmirror_o_1[ids] @n.xpath.xduty.nmirror_o_2[ids]
.save @n.xpath.xduty.np_buffer[ids] @n.xpath.xduty.np_out[ids] @r.xpath.xduty.rupper_n[i]
.tran 1p 950p
.control
foreach code 0 27 63
  alterparam code = $code
  reset
  run

  * follow the fourth pad edge to clk in steps shorter than a period
  let half = 0.5*v(vdd)[0]
  meas tran t_pad when v(pad)=0.095 rise=4
  meas tran t_spine when v(spine)=$&half rise=1 td=$&t_pad
  meas tran t_quarter when v(xline.n4)=$&half fall=1 td=$&t_spine
  meas tran t_half when v(xline.n8)=$&half fall=1 td=$&t_quarter
  meas tran t_three when v(xline.n12)=$&half fall=1 td=$&t_half
  meas tran t_rise when v(clk)=$&half rise=1 td=$&t_three
  meas tran t_fall when v(clk)=$&half fall=1 td=$&t_rise
  let before = t_rise - 20p
  meas tran t_comp when v(clkb)=$&half fall=1 td=$&before
  let delay = (t_rise - t_pad)*1e12
  let spine_delay = (t_spine - t_pad)*1e12
  let dce = (t_fall - t_rise)*1e12 - 62.5
  let skew = (t_comp - t_rise)*1e12
  echo clock.delay_$code = $&delay
  echo clock.spine_delay_$code = $&spine_delay
  echo clock.dce_$code = $&dce
  echo clock.complement_skew_$code = $&skew

  * supply split by PMOS channel currents over four periods
  let receiver = @n.xpath.xreceiver.ntail[ids] + @n.xpath.xreceiver.nctail_p[ids] + @n.xpath.xreceiver.nttail_p[ids]
  let receiver = receiver + @n.xpath.xreceiver.nhold_tp[ids] + @n.xpath.xreceiver.nhold_cp[ids] + @n.xpath.xreceiver.nout_p[ids]
  let receiver = receiver + @n.xpath.xreceiver.noutb_p[ids] + @n.xpath.xreceiver.npull_t_1[ids] + @n.xpath.xreceiver.npull_t_2[ids]
  let receiver = receiver + @n.xpath.xreceiver.npull_t_3[ids] + @n.xpath.xreceiver.npull_t_4[ids] + @n.xpath.xreceiver.npull_t_5[ids]
  let receiver = receiver + @n.xpath.xreceiver.npull_t_6[ids] + @n.xpath.xreceiver.npull_c_1[ids] + @n.xpath.xreceiver.npull_c_2[ids]
  let receiver = receiver + @n.xpath.xreceiver.npull_c_3[ids] + @n.xpath.xreceiver.npull_c_4[ids] + @n.xpath.xreceiver.npull_c_5[ids]
  let receiver = receiver + @n.xpath.xreceiver.npull_c_6[ids] + @n.xpath.xreceiver.nlatch_t_1[ids] + @n.xpath.xreceiver.nlatch_t_2[ids]
  let receiver = receiver + @n.xpath.xreceiver.nlatch_t_3[ids] + @n.xpath.xreceiver.nlatch_t_4[ids] + @n.xpath.xreceiver.nlatch_c_1[ids]
  let receiver = receiver + @n.xpath.xreceiver.nlatch_c_2[ids] + @n.xpath.xreceiver.nlatch_c_3[ids] + @n.xpath.xreceiver.nlatch_c_4[ids]
  let spine = 4*@n.xpath.xspine.xfirst1.np[ids] + 16*@n.xpath.xspine.xsecond1.np[ids]
  let pins = @n.xpath.xspine.xlines.np_input[ids] + @n.xpath.xspine.xlines.np_stage[ids]
  let detector = abs(@r.xpath.xduty.rload_first_m[i]) + abs(@r.xpath.xduty.rload_first_p[i])
  let detector = detector + abs(@r.xpath.xduty.rload_second_m[i]) + abs(@r.xpath.xduty.rload_second_p[i])
  let detector = detector + abs(@n.xpath.xduty.nmirror_d_1[ids]) + abs(@n.xpath.xduty.nmirror_d_2[ids])
  let detector = detector + abs(@n.xpath.xduty.nmirror_o_1[ids]) + abs(@n.xpath.xduty.nmirror_o_2[ids])
  let detector = detector + abs(@n.xpath.xduty.np_buffer[ids]) + abs(@n.xpath.xduty.np_out[ids])
  let detector = detector + abs(@r.xpath.xduty.rupper_n[i])
  meas tran path_avg avg i(vpath) from=450p to=950p
  meas tran line_avg avg i(vline) from=450p to=950p
  meas tran receiver_avg avg receiver from=450p to=950p
  meas tran spine_avg avg spine from=450p to=950p
  meas tran pins_avg avg pins from=450p to=950p
  meas tran detector_avg avg detector from=450p to=950p
  let path_ua = -path_avg*1e6
  let line_ua = -line_avg*1e6
  let receiver_ua = abs(receiver_avg)*1e6
  let spine_ua = abs(spine_avg)*1e6
  let pins_ua = abs(pins_avg)*1e6
  let detector_ua = detector_avg*1e6
  let retime_ua = path_ua - receiver_ua - spine_ua - pins_ua - detector_ua
  echo clock.path_ua_$code = $&path_ua
  echo clock.receiver_ua_$code = $&receiver_ua
  echo clock.spine_ua_$code = $&spine_ua
  echo clock.other_pins_ua_$code = $&pins_ua
  echo clock.retime_divider_ua_$code = $&retime_ua
  echo clock.duty_detector_ua_$code = $&detector_ua
  echo clock.line_ua_$code = $&line_ua
  destroy $curplot
end
.endc
