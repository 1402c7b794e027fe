* haglane deskew: spine stage, one deskew line and its clock loads, codes stepped with the clock running
.param vt_sigma=0
.option rshunt=1e9 klu
.include stimulus.spice
.include circuits/clock_path.inc

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

Vdd vdd 0 {vdd}

* bench clock through a stage like the receiver's output into the spine
Xpre clock clock_mid vdd 0 drive fins=2
Xout clock_mid rx_out vdd 0 drive fins=6
Cw_rx_out rx_out 0 {2f*wire_scale}
Xspine rx_out spine rtap rtapb vdd 0 clock_spine

* line under test, its controls from the bench flops in the stimulus
Xline spine c0 c1 c2 g0 g1 g2 g3 g4 g5 g6 clk clkb vdd 0 deskew_line

* samplers less their trim banks (sampler_load in the stimulus), inputs held apart
Vinp inp 0 0.26
Vinn inn 0 0.24
Xeven inp inn clk 0 0 0 0 0 0 qe qeb vdd 0 sampler_load
Xodd inp inn clkb 0 0 0 0 0 0 qo qob vdd 0 sampler_load

* each deserialiser's first divider and input latch
Xdiv_even clk clkb rst_rx div_even div_evenb vdd 0 divider2
Xin_even qe clkb clk ae aeb vdd 0 dlatch
Xdiv_odd clkb clk rst_rx div_odd div_oddb vdd 0 divider2
Xin_odd qo clk clkb ao aob vdd 0 dlatch
Cw_div_even div_even 0 {2f*wire_scale}
Cw_div_evenb div_evenb 0 {2f*wire_scale}
Cw_div_odd div_odd 0 {2f*wire_scale}
Cw_div_oddb div_oddb 0 {2f*wire_scale}

.control
run
wrdata deskew.txt v(spine) v(xline.n0) v(xline.n1) v(xline.n2) v(xline.n3) v(xline.n4) v(xline.n5)
+ v(xline.n6) v(xline.n7) v(xline.n8) v(xline.n9) v(xline.n10) v(xline.n11) v(xline.n12) v(xline.n13)
+ v(xline.n14) v(xline.n15) v(xline.n16) v(clk) v(clkb) v(div_even) v(div_odd)
rusage totiter traniter tranpoints
quit
.endc
.end
