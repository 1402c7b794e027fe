* clock_path testbench
.param vt_sigma=0
.param code=0
.include circuits/clock_path.inc

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

Vpath vdd 0 {vdd}
Vbench vb 0 {vdd}

* stand-in for the bias block: diode-connected PMOS on a resistor, about 56 uA
Nbias vbp vbp vb vb pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Rbias vbp 0 {4k*rscale}

* clock_vref through the ladder's output resistance
Vcvref cvref_src 0 0.095
Rcvref cvref_src cvref {5k*rscale}

* forwarded clock after the channel: 0 to 190 mV at the pad, 25 ps 20-80 edges, 50 ohm
Vpad src 0 pulse(0 0.38 50p 41.7p 41.7p 20.8p 125p)
Rsrc src pad {50*rscale}
Xpad pad 0 pad
Xterm pad 0 termination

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

Xpath pad cvref vbp c0 c1 c2 g0 g1 g2 g3 g4 g5 g6 clk clkb spine vdd 0 clock_path

* samplers, dividers and the retime clock divider
Xload clk sink vb 0 drive fins=8
Xloadb clkb sinkb vb 0 drive fins=8
Xretime spine retime vb 0 drive fins=2

.option klu
.save v(vdd) v(pad) v(clk) v(clkb) i(vpath)
.save @n.xpath.xreceiver.ntail[ids] @n.xpath.xreceiver.npull_t[ids] @n.xpath.xreceiver.npull_c[ids] @n.xpath.xreceiver.nlatch_t[ids] @n.xpath.xreceiver.nlatch_c[ids] @n.xpath.xreceiver.nctail_p[ids] @n.xpath.xreceiver.nttail_p[ids] @n.xpath.xreceiver.nhold_tp[ids] @n.xpath.xreceiver.nhold_cp[ids] @n.xpath.xreceiver.nout_p[ids] @n.xpath.xreceiver.noutb_p[ids]
.save @n.xpath.xfirst1.np[ids] @n.xpath.xsecond1.np[ids] @n.xpath.xbalance1.np[ids]
.save @n.xpath.xpin2.np[ids] @n.xpath.xpin2_load.np[ids]
.tran 1p 950p
.control
foreach code 0 27 63
  alterparam code = $code
  reset
  run

  * pad to clk at mid levels, duty cycle and complement of clk
  let half = 0.5*v(vdd)[0]
  meas tran t_pad when v(pad)=0.095 rise=5
  meas tran t_rise when v(clk)=$&half rise=5
  meas tran t_fall when v(clk)=$&half fall=5
  meas tran t_comp when v(clkb)=$&half fall=5
  let delay = (t_rise - t_pad)*1e12
  let dce = (t_fall - t_rise)*1e12 - 62.5
  let skew = (t_comp - t_rise)*1e12
  echo clock.delay_$code = $&delay
  echo clock.dce_$code = $&dce
  echo clock.complement_skew_$code = $&skew

  * supply current split by the PMOS channel currents over four periods
  let receiver = @n.xpath.xreceiver.ntail[ids] + @n.xpath.xreceiver.npull_t[ids] + @n.xpath.xreceiver.npull_c[ids] + @n.xpath.xreceiver.nlatch_t[ids] + @n.xpath.xreceiver.nlatch_c[ids] + @n.xpath.xreceiver.nctail_p[ids] + @n.xpath.xreceiver.nttail_p[ids] + @n.xpath.xreceiver.nhold_tp[ids] + @n.xpath.xreceiver.nhold_cp[ids] + @n.xpath.xreceiver.nout_p[ids] + @n.xpath.xreceiver.noutb_p[ids]
  let spine = 4*@n.xpath.xfirst1.np[ids] + 16*@n.xpath.xsecond1.np[ids] + 4*@n.xpath.xbalance1.np[ids]
  let pins = 15*(@n.xpath.xpin2.np[ids] + @n.xpath.xpin2_load.np[ids])
  meas tran total avg i(vpath) from=450p to=950p
  meas tran receiver_avg avg receiver from=450p to=950p
  meas tran spine_avg avg spine from=450p to=950p
  meas tran pins_avg avg pins from=450p to=950p
  let total_ua = -total*1e6
  let receiver_ua = abs(receiver_avg)*1e6
  let spine_ua = abs(spine_avg)*1e6
  let pins_ua = abs(pins_avg)*1e6
  let line_ua = total_ua - receiver_ua - spine_ua - pins_ua
  echo clock.supply_ua_$code = $&total_ua
  echo clock.receiver_ua_$code = $&receiver_ua
  echo clock.spine_ua_$code = $&spine_ua
  echo clock.other_pins_ua_$code = $&pins_ua
  echo clock.line_ua_$code = $&line_ua
  destroy $curplot
end
.endc
