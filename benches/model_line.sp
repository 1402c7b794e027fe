* haglane model: deskew line delay against code, stepped while the clock runs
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

* line under test
Xline spine dc0 dc1 dc2 dg0 dg1 dg2 dg3 dg4 dg5 dg6 clk clkb vdd 0 deskew_line

* samplers on clk and clkb, untrimmed, inputs held apart as the preamplifier leaves them, less
* their trim banks (sampler_load in the stimulus)
Vinp inp 0 0.26
Vinn inn 0 0.24
Xeven inp inn clk 0 0 0 0 0 0 qe qeb vdd 0 sampler_load
Xodd inp inn clkb 0 0 0 0 0 0 qo qob vdd 0 sampler_load

* each deserialiser's first divider and input latch
Xdiv_even clk clkb rst_rx ck4e ck4eb vdd 0 divider2
Xin_even qe clkb clk ae aeb vdd 0 dlatch
Xdiv_odd clkb clk rst_rx ck4o ck4ob vdd 0 divider2
Xin_odd qo clk clkb ao aob vdd 0 dlatch
Cw_ck4e ck4e 0 {2f*wire_scale}
Cw_ck4eb ck4eb 0 {2f*wire_scale}
Cw_ck4o ck4o 0 {2f*wire_scale}
Cw_ck4ob ck4ob 0 {2f*wire_scale}

.control
run
wrdata line.txt v(spine) v(xline.n0) v(xline.n1) v(xline.n2) v(xline.n3) v(xline.n4) v(xline.n5)
+ v(xline.n6) v(xline.n7) v(xline.n8) v(xline.n9) v(xline.n10) v(xline.n11) v(xline.n12) v(xline.n13)
+ v(xline.n14) v(xline.n15) v(xline.n16) v(clk) v(clkb)
quit
.endc
.end
