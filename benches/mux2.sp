* mux2 testbench
* cells: mux2 driver pad termination
.param vt_sigma=0
.param tck=300p period=125p

* Shunt every node with 1 Gohm to ground. The FF operating point fails to converge without it,
* because stack nodes between two off devices are left with almost no conductance at 0 C.
.option rshunt=1e9

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

* supply the muxes apart from the bench and the driver rail
Vmux vmux 0 {vdd}
Vbench vb 0 {vdd}
Vq vq 0 {vddq}

* hold ck8 low until tck, then run it through two inverters each
Vck8 sck8 0 pulse(0 {vdd} {tck} 12p 12p 50.5p {period})
Vck8b sck8b 0 pulse({vdd} 0 {tck} 12p 12p 50.5p {period})
Xck8a sck8 nck8 vb 0 drive fins=3
Xck8ba sck8b nck8b vb 0 drive fins=3
Xck8 nck8 ck8 vb 0 drive fins=8
Xck8b nck8b ck8b vb 0 drive fins=8
Cw_nck8 nck8 0 {0.15f*wire_scale}
Cw_nck8b nck8b 0 {0.15f*wire_scale}
Cw_ck8 ck8 0 {2f*wire_scale}
Cw_ck8b ck8b 0 {2f*wire_scale}

* hold the data as for the forwarded clock, 1 on a and 0 on b, from latch-sized inverters
Vone one 0 0
Vzero zero 0 {vdd}
Xone one high vb 0 drive
Xzero zero low vb 0 drive

* drive the eight driver segments from y and its complement, as the last serializer stage
Xmuxy high low ck8 ck8b y vmux 0 mux2
Xmuxyb low high ck8 ck8b yb vmux 0 mux2
Xdriver y yb vb vb vb vb vb vb vb vb pad vq vb 0 driver
Xpad pad 0 pad
Xterm pad 0 termination

.tran 1p {tck+12*period}
.control
run
let half = v(vb)[0]/2

* check the select period
meas tran sel2 when v(ck8)=$&half rise=2
meas tran sel3 when v(ck8)=$&half rise=3
let error_ps = abs(sel3 - sel2 - 125e-12)*1e12
if error_ps > 1
  echo "Error: select period off by $&error_ps ps"
end

* measure select-to-y delays on the fourth period
meas tran sel_rise when v(ck8)=$&half rise=4
meas tran sel_fall when v(ck8)=$&half fall=4
meas tran y_rise when v(y)=$&half rise=1 td=$&sel_rise
meas tran y_fall when v(y)=$&half fall=1 td=$&sel_fall
meas tran yb_fall when v(yb)=$&half fall=1 td=$&sel_rise
meas tran yb_rise when v(yb)=$&half rise=1 td=$&sel_fall
let rise = (y_rise - sel_rise)*1e12
let fall = (y_fall - sel_fall)*1e12
let complement_rise = (yb_rise - sel_fall)*1e12
let complement_fall = (yb_fall - sel_rise)*1e12
echo "mux2.sel_to_y_rise_ps = $&rise"
echo "mux2.sel_to_y_fall_ps = $&fall"
echo "mux2.sel_to_yb_rise_ps = $&complement_rise"
echo "mux2.sel_to_yb_fall_ps = $&complement_fall"

* measure duty-cycle error over 6 periods, high time less half the period
* ngspice reads $node_ps as one variable name, so the unit comes from a second variable.
let start = sel_rise - 20e-12
set unit = _ps
foreach node ck8 y yb
  meas tran edge when v($node)=$&half rise=1 td=$&start
  let from = edge - 1p
  let high = 0
  let n = 1
  while n <= 6
    meas tran up when v($node)=$&half rise=$&n td=$&from
    meas tran down when v($node)=$&half fall=$&n td=$&from
    let high = high + down - up
    let n = n + 1
  end
  meas tran last when v($node)=$&half rise=7 td=$&from
  let dce = (high - (last - edge)/2)/6*1e12
  echo "mux2.dce_$node$unit = $&dce"
end
.endc
