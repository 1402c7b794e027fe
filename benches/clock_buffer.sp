* clock_buffer testbench
* cells: clock_buffer
.param vt_sigma=0
.param tck=100p period=125p

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

* model one line input by the deskew line's input stage and its first delay stages
.subckt line_input in vdd vss
Xinput in n0 vdd vss drive fins=4
Xfirst n0 n1 vdd vss drive fins=10
Xsecond n1 n2 vdd vss drive fins=10
Cw_n0 n0 vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
.ends line_input

* supply the spine apart from the bench
Vspine vspine 0 {vdd}
Vbench vb 0 {vdd}

* drive the 8 GHz clock through a stage like the clock receiver's output
Vclk sclk 0 pulse({vdd} 0 {tck} 12p 12p 50.5p {period})
Xpre sclk nclk vb 0 drive fins=2
Xreceiver nclk in vb 0 drive fins=6
Cw_nclk nclk 0 {0.15f*wire_scale}
Cw_in in 0 {2f*wire_scale}

* build the spine from 4 then 16 copies in parallel
Xfirst1 in mid vspine 0 clock_buffer
Xfirst2 in mid vspine 0 clock_buffer
Xfirst3 in mid vspine 0 clock_buffer
Xfirst4 in mid vspine 0 clock_buffer
Cw_mid mid 0 {2f*wire_scale}
Xsecond1 mid spine vspine 0 clock_buffer
Xsecond2 mid spine vspine 0 clock_buffer
Xsecond3 mid spine vspine 0 clock_buffer
Xsecond4 mid spine vspine 0 clock_buffer
Xsecond5 mid spine vspine 0 clock_buffer
Xsecond6 mid spine vspine 0 clock_buffer
Xsecond7 mid spine vspine 0 clock_buffer
Xsecond8 mid spine vspine 0 clock_buffer
Xsecond9 mid spine vspine 0 clock_buffer
Xsecond10 mid spine vspine 0 clock_buffer
Xsecond11 mid spine vspine 0 clock_buffer
Xsecond12 mid spine vspine 0 clock_buffer
Xsecond13 mid spine vspine 0 clock_buffer
Xsecond14 mid spine vspine 0 clock_buffer
Xsecond15 mid spine vspine 0 clock_buffer
Xsecond16 mid spine vspine 0 clock_buffer

* load the spine with 16 data pins and the reference receiver, each a line input on 2 fF of
* branch, and with the retime tap
Xline1 spine vb 0 line_input
Xline2 spine vb 0 line_input
Xline3 spine vb 0 line_input
Xline4 spine vb 0 line_input
Xline5 spine vb 0 line_input
Xline6 spine vb 0 line_input
Xline7 spine vb 0 line_input
Xline8 spine vb 0 line_input
Xline9 spine vb 0 line_input
Xline10 spine vb 0 line_input
Xline11 spine vb 0 line_input
Xline12 spine vb 0 line_input
Xline13 spine vb 0 line_input
Xline14 spine vb 0 line_input
Xline15 spine vb 0 line_input
Xline16 spine vb 0 line_input
Xline17 spine vb 0 line_input
Cw_branch spine 0 {17*2f*wire_scale}
Xtap spine tapb vb 0 clock_buffer
Xtap2 tapb tap vb 0 clock_buffer
Cw_tapb tapb 0 {2f*wire_scale}
Cw_tap tap 0 {2f*wire_scale}

.tran 1p {tck+8*period}
.control
run
let half = v(vb)[0]/2
let low = 0.2*v(vb)[0]
let high = 0.8*v(vb)[0]

* check the clock period at the spine
meas tran spine2 when v(spine)=$&half rise=2
meas tran spine3 when v(spine)=$&half rise=3
let error_ps = abs(spine3 - spine2 - 125e-12)*1e12
if error_ps > 1
  echo "Error: spine period off by $&error_ps ps"
end

* measure stage delays on the fourth input period
meas tran in_rise when v(in)=$&half rise=4
meas tran in_fall when v(in)=$&half fall=1 td=$&in_rise
meas tran mid_fall when v(mid)=$&half fall=1 td=$&in_rise
meas tran mid_rise when v(mid)=$&half rise=1 td=$&in_fall
meas tran spine_rise when v(spine)=$&half rise=1 td=$&mid_fall
meas tran spine_fall when v(spine)=$&half fall=1 td=$&mid_rise
let first_fall = (mid_fall - in_rise)*1e12
let first_rise = (mid_rise - in_fall)*1e12
let second_rise = (spine_rise - mid_fall)*1e12
let second_fall = (spine_fall - mid_rise)*1e12
let delay_rise = (spine_rise - in_rise)*1e12
let delay_fall = (spine_fall - in_fall)*1e12
echo "clock_buffer.first_stage_rise_ps = $&first_rise"
echo "clock_buffer.first_stage_fall_ps = $&first_fall"
echo "clock_buffer.second_stage_rise_ps = $&second_rise"
echo "clock_buffer.second_stage_fall_ps = $&second_fall"
echo "clock_buffer.spine_delay_rise_ps = $&delay_rise"
echo "clock_buffer.spine_delay_fall_ps = $&delay_fall"

* measure 20-80 edges on both spine nodes
let before = in_rise - 10e-12
meas tran mid_fall80 when v(mid)=$&high fall=1 td=$&before
meas tran mid_fall20 when v(mid)=$&low fall=1 td=$&before
meas tran spine_rise20 when v(spine)=$&low rise=1 td=$&before
meas tran spine_rise80 when v(spine)=$&high rise=1 td=$&before
let before = in_fall - 10e-12
meas tran mid_rise20 when v(mid)=$&low rise=1 td=$&before
meas tran mid_rise80 when v(mid)=$&high rise=1 td=$&before
meas tran spine_fall80 when v(spine)=$&high fall=1 td=$&before
meas tran spine_fall20 when v(spine)=$&low fall=1 td=$&before
let mid_rise_edge = (mid_rise80 - mid_rise20)*1e12
let mid_fall_edge = (mid_fall20 - mid_fall80)*1e12
let spine_rise_edge = (spine_rise80 - spine_rise20)*1e12
let spine_fall_edge = (spine_fall20 - spine_fall80)*1e12
echo "clock_buffer.mid_rise_ps = $&mid_rise_edge"
echo "clock_buffer.mid_fall_ps = $&mid_fall_edge"
echo "clock_buffer.spine_rise_ps = $&spine_rise_edge"
echo "clock_buffer.spine_fall_ps = $&spine_fall_edge"

* measure the duty-cycle error that the spine adds, high time less that of the input
let input_high = (in_fall - in_rise)*1e12
let spine_high = (spine_fall - spine_rise)*1e12
let dce = spine_high - input_high
echo "clock_buffer.spine_dce_ps = $&dce"
.endc
