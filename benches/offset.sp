* haglane offset: preamplifier and samplers with mismatch, trim search under CAL, residual from the pad
.param vt_sigma=11m
.option rshunt=1e9 klu
.include stimulus.spice

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

* the preamplifier has its own supply, so its tail current can be read
Vdd vdd 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}

* pad
* A 50 ohm source drives the pad and the termination. Between the sampling edges the source
* moves from one sampler's level to the other's, so each sampler sees its own level.
Bpad pad_src 0 V=(v(level_even)*v(window)+v(level_odd)*(1-v(window)))*(1+1/rscale)
Rpad pad_src pad 50
Xpad pad 0 pad
Xterm pad 0 termination

* reference, bias and preamplifier with its CAL switches
Xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vdd 0 vref_dac
Xbias vbp vbn vdd 0 bias
Xpre pad vref cal calb vbp outp outn vdd_pre 0 preamp
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}

* sampling clocks from output stages like the deskew line's
Xclk clock_b clk vdd 0 drive fins=8
Xclkb clock clkb vdd 0 drive fins=8
Cw_clk clk 0 {2f*wire_scale}
Cw_clkb clkb 0 {2f*wire_scale}

* samplers, each loaded by its deserialiser's input latch
Xeven outp outn clk te0 te1 te2 te3 te4 te5 qe qeb vdd 0 sampler
Xodd outp outn clkb to0 to1 to2 to3 to4 to5 qo qob vdd 0 sampler
Xin_even qe clkb clk ae aeb vdd 0 dlatch
Xin_odd qo clk clkb ao aob vdd 0 dlatch

.end
