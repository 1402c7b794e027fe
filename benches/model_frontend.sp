* haglane model: preamplifier and samplers, pad-to-decision delay and trip points
.param vt_sigma=0
.option rshunt=1e9 klu
.include stimulus.spice

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

Vdd vdd 0 {vdd}

* pad edge
* The edge is shaped as a 50 ohm source shapes it into the pad and termination at their design
* values, and then buffered onto the pad. Delays and trips are referred to the pad, so the pad's
* own load, which the pulse deck carries, must not move them.
Rpad pad_src edge 50
Cedge edge 0 {150f*cscale}
Redge edge 0 {50*rscale}
Epad pad 0 edge 0 1
Xpad pad 0 pad
Xterm pad 0 termination

* reference, bias and preamplifier
Xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vdd 0 vref_dac
Xbias vbp vbn vdd 0 bias
Xpre pad vref 0 vdd vbp outp outn vdd 0 preamp

* sampling clocks from output stages like the deskew line's
Xclk clock_b clk vdd 0 drive fins=8
Xclkb clock clkb vdd 0 drive fins=8
Cw_clk clk 0 {2f*wire_scale}
Cw_clkb clkb 0 {2f*wire_scale}

* samplers, each with its deserialiser's first divider and input latch
Xeven outp outn clk te0 te1 te2 te3 te4 te5 qe qeb vdd 0 sampler
Xodd outp outn clkb to0 to1 to2 to3 to4 to5 qo qob vdd 0 sampler
Xdiv_even clk clkb rst ck4e ck4eb vdd 0 divider2
Xin_even qe clkb clk ae aeb vdd 0 dlatch
Xdiv_odd clkb clk rst ck4o ck4ob vdd 0 divider2
Xin_odd qo clk clkb ao aob vdd 0 dlatch
Cw_ck4e ck4e 0 {2f*wire_scale}
Cw_ck4eb ck4eb 0 {2f*wire_scale}
Cw_ck4o ck4o 0 {2f*wire_scale}
Cw_ck4ob ck4ob 0 {2f*wire_scale}

.control
run
wrdata frontend.txt v(pad) v(vref) v(clk) v(clkb) v(qe) v(qo) v(vbp) v(outp) v(outn)
+ v(xeven.r_p) v(xeven.r_n) v(xodd.r_p) v(xodd.r_n) v(xeven.trim_bias) v(xodd.trim_bias)
quit
.endc
.end
