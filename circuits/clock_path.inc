* clock_path
.subckt clock_path pad vref vbp rst spine rclk duty vdd vss

* receiver, its complement output unused
Xreceiver pad vref vbp rx_out rx_outb vdd vss clock_receiver

* spine with the other 16 line inputs
Xspine rx_out spine rtap rtapb vdd vss clock_spine

* retime clock, the spine divided by 4 and reset with every bit's dividers
Xrdiv2 rtap rtapb rst rhalf rhalfb vdd vss divider2
Xrdiv4 rhalf rhalfb rst rclk rclkb vdd vss divider2

* duty-cycle detector on the spine, read by the logic while it trains clock_vref
* It reads the spine itself, because the retime taps' own buffers put about -1.6 ps into the
* taps' balance at ss, with a spread of 0.6 ps under mismatch.
Xduty spine duty vdd vss duty_detector

Cw_rhalf rhalf vss {2f*wire_scale}
Cw_rhalfb rhalfb vss {2f*wire_scale}
Cw_rclk rclk vss {2f*wire_scale}
Cw_duty duty vss {2f*wire_scale}
.ends clock_path

* clock_spine
.subckt clock_spine in spine rtap rtapb vdd vss

* 4 then 16 clock_buffer copies in parallel, non-inverting
Xfirst1 in spine_mid vdd vss clock_buffer
Xfirst2 in spine_mid vdd vss clock_buffer
Xfirst3 in spine_mid vdd vss clock_buffer
Xfirst4 in spine_mid vdd vss clock_buffer
Xsecond1 spine_mid spine vdd vss clock_buffer
Xsecond2 spine_mid spine vdd vss clock_buffer
Xsecond3 spine_mid spine vdd vss clock_buffer
Xsecond4 spine_mid spine vdd vss clock_buffer
Xsecond5 spine_mid spine vdd vss clock_buffer
Xsecond6 spine_mid spine vdd vss clock_buffer
Xsecond7 spine_mid spine vdd vss clock_buffer
Xsecond8 spine_mid spine vdd vss clock_buffer
Xsecond9 spine_mid spine vdd vss clock_buffer
Xsecond10 spine_mid spine vdd vss clock_buffer
Xsecond11 spine_mid spine vdd vss clock_buffer
Xsecond12 spine_mid spine vdd vss clock_buffer
Xsecond13 spine_mid spine vdd vss clock_buffer
Xsecond14 spine_mid spine vdd vss clock_buffer
Xsecond15 spine_mid spine vdd vss clock_buffer
Xsecond16 spine_mid spine vdd vss clock_buffer

* retime tap
Xrtap spine rtapb vdd vss clock_buffer
Xrtap2 rtapb rtap vdd vss clock_buffer

* The spine drives 17 lines (16 data pins and the reference receiver). The deck holds
* one of them, so the other 16 are lumped here as one line input of 16-fold width.
Xlines spine vdd vss line_input copies=16

Cw_rtap rtap vss {2f*wire_scale}
Cw_rtapb rtapb vss {2f*wire_scale}
Cw_spine_mid spine_mid vss {2f*wire_scale}
Cw_branches spine vss {17*2f*wire_scale}
.ends clock_spine

* line_input
.subckt line_input in vdd vss copies=1

* deskew_line input stage and its first delay stage
Np_input first in vdd vdd pmos_slvt l=20n nfin={4*copies} delvtrand={vt_sigma*agauss(0,1,1)} $ copies of the line's 4-fin input stage
Nn_input first in vss vss nmos_slvt l=20n nfin={4*copies} delvtrand={vt_sigma*agauss(0,1,1)} $ copies of the line's 4-fin input stage
Np_stage second first vdd vdd pmos_slvt l=20n nfin={10*copies} delvtrand={vt_sigma*agauss(0,1,1)} $ copies of the 10-fin first delay stage
Nn_stage second first vss vss nmos_slvt l=20n nfin={10*copies} delvtrand={vt_sigma*agauss(0,1,1)} $ copies of the 10-fin first delay stage

* The first delay node's cells and next stage are a fixed 2 fF. Spine edges with 16 whole
* lines in place of this block moved by under 0.01 ps for any load from 0 to 4 fF.
Cw_first first vss {copies*0.15f*wire_scale}
Cload_second second vss {copies*2f}
.ends line_input
