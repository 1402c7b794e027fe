* driver testbench
* cells: driver pad termination
.param vt_sigma=0

* Raise the DC iteration limit because the operating point of four drivers can need more
* than 100 Newton steps at ff, and gmin stepping then ends in NaN.
.options itl1=500

* Shunt every node to ground as the other block benches do, because without it the operating
* point at ss and 0 C met a singular matrix at a disabled segment's gate.
.option rshunt=1e9

* Model the mux2 output stage
.subckt source_inverter in out vdd vss
Nsp out in vdd vdd pmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)}
Nsn out in vss vss nmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)}
.ends source_inverter

* Supply the drivers on separate rails
Vsource vs 0 {vdd}
Vdd8 vdd8 0 {vdd}
Vdd6 vdd6 0 {vdd}
Vq8 q8 0 {vddq}
Vq6 q6 0 {vddq}
Vstatic vstatic 0 {vdd}
Vqstatic qstatic 0 {vddq}

* Send idle, eight 1010 periods, then one PRBS5 period
Vpattern a 0 pwl(0 {vdd} 181.5p {vdd} 193.5p 0 244p 0 256p {vdd} 306.5p {vdd} 318.5p 0 369p 0 381p {vdd}
+ 431.5p {vdd} 443.5p 0 494p 0 506p {vdd} 556.5p {vdd} 568.5p 0 619p 0 631p {vdd} 681.5p {vdd}
+ 693.5p 0 744p 0 756p {vdd} 806.5p {vdd} 818.5p 0 869p 0 881p {vdd} 931.5p {vdd} 943.5p 0
+ 994p 0 1006p {vdd} 1056.5p {vdd} 1068.5p 0 1119p 0 1131p {vdd} 1431.5p {vdd} 1443.5p 0
+ 1619p 0 1631p {vdd} 1744p {vdd} 1756p 0 1806.5p 0 1818.5p {vdd} 1994p {vdd} 2006p 0
+ 2056.5p 0 2068.5p {vdd} 2119p {vdd} 2131p 0 2181.5p 0 2193.5p {vdd} 2244p {vdd} 2256p 0
+ 2494p 0 2506p {vdd} 2556.5p {vdd} 2568.5p 0 2681.5p 0 2693.5p {vdd} 2744p {vdd} 2756p 0
+ 2806.5p 0 2818.5p {vdd} 2931.5p {vdd} 2943.5p 0 3056.5p 0 3068.5p {vdd})
Ecomplement ab 0 vs a 1
Xsource_d ab d vs 0 source_inverter
Xsource_db a db vs 0 source_inverter

* Drive the line with eight segments
* The line takes rel=10 because its default breakpoint control stalled the time step.
Xfull d db vdd8 vdd8 vdd8 vdd8 vdd8 vdd8 vdd8 vdd8 pad8 q8 vdd8 0 driver
Xpad8 pad8 0 pad
Tline8 pad8 0 far8 0 z0=50 td=12p rel=10
Xfarpad8 far8 0 pad
Xterm8 far8 0 termination

* Drive the pad and a fixed 50 ohm with six segments
* The edge rates are read here, because the 60 ohm termination at ss steps the
* line-loaded pad up again after the round trip and hides the 80 % point.
Xsix d db vdd6 vdd6 vdd6 vdd6 vdd6 vdd6 0 0 pad6 q6 vdd6 0 driver
Xpad6 pad6 0 pad
Rload6 pad6 0 50

* Hold the pad low against 50 ohm to vddq
Xlow8 0 vstatic vstatic vstatic vstatic vstatic vstatic vstatic vstatic vstatic low8 qstatic vstatic 0 driver
Rlow8 low8 pull8 50
Vpull8 pull8 0 {vddq}
Xlow6 0 vstatic vstatic vstatic vstatic vstatic vstatic vstatic 0 0 low6 qstatic vstatic 0 driver
Rlow6 low6 pull6 50
Vpull6 pull6 0 {vddq}

.control
* Measure resistance at the mid level, with the switching drivers high
op
let r_up = (v(q8) - v(pad8)) / (-i(vq8))
let r_up6 = (v(q6) - v(pad6)) / (-i(vq6))
let r_down = v(low8) / (-i(vpull8))
let r_down6 = v(low6) / (-i(vpull6))
echo "driver.r_up_ohm = $&r_up"
echo "driver.r_down_ohm = $&r_down"
echo "driver.r_up6_ohm = $&r_up6"
echo "driver.r_down6_ohm = $&r_down6"

* Run the pattern
tran 0.5p 3.15n 0 0.5p

* Measure levels and edges around the 11111 and 000 runs
meas tran pad_high avg v(pad6) from=1325p to=1425p
meas tran pad_low avg v(pad6) from=1557p to=1617p
meas tran far_high avg v(far8) from=1325p to=1425p
let level20 = pad_low + 0.2 * (pad_high - pad_low)
let level80 = pad_low + 0.8 * (pad_high - pad_low)
meas tran rise20 when v(pad6)=$&level20 rise=1 from=1600p
meas tran rise80 when v(pad6)=$&level80 rise=1 from=1600p
meas tran fall80 when v(pad6)=$&level80 fall=1 from=1420p
meas tran fall20 when v(pad6)=$&level20 fall=1 from=1420p
let rise = (rise80 - rise20) / 1p
let fall = (fall20 - fall80) / 1p
let high = far_high / 1m
echo "driver.rise_ps = $&rise"
echo "driver.fall_ps = $&fall"
echo "driver.high_mv = $&high"

* Measure duty-cycle error over four 1010 periods, at the input, at the pad and past the line
meas tran far_low avg v(far8) from=1557p to=1617p
let pad_mid = (pad_high + pad_low)/2
let far_mid = (far_high + far_low)/2
let d_mid = v(vs)[0]/2
meas tran pad_first when v(pad6)=$&pad_mid rise=1 from=480p
meas tran far_first when v(far8)=$&far_mid rise=1 from=480p
meas tran d_first when v(d)=$&d_mid rise=1 from=480p
let pad_from = pad_first - 1p
let far_from = far_first - 1p
let d_from = d_first - 1p
let pad_high_time = 0
let far_high_time = 0
let d_high_time = 0
let n = 1
while n <= 4
  meas tran pad_up when v(pad6)=$&pad_mid rise=$&n td=$&pad_from
  meas tran pad_down when v(pad6)=$&pad_mid fall=$&n td=$&pad_from
  meas tran far_up when v(far8)=$&far_mid rise=$&n td=$&far_from
  meas tran far_down when v(far8)=$&far_mid fall=$&n td=$&far_from
  meas tran d_up when v(d)=$&d_mid rise=$&n td=$&d_from
  meas tran d_down when v(d)=$&d_mid fall=$&n td=$&d_from
  let pad_high_time = pad_high_time + pad_down - pad_up
  let far_high_time = far_high_time + far_down - far_up
  let d_high_time = d_high_time + d_down - d_up
  let n = n + 1
end
meas tran pad_last when v(pad6)=$&pad_mid rise=5 td=$&pad_from
meas tran far_last when v(far8)=$&far_mid rise=5 td=$&far_from
meas tran d_last when v(d)=$&d_mid rise=5 td=$&d_from
let pad_dce = (pad_high_time - (pad_last - pad_first)/2)/4/1p
let far_dce = (far_high_time - (far_last - far_first)/2)/4/1p
let d_dce = (d_high_time - (d_last - d_first)/2)/4/1p
echo "driver.dce_ps = $&pad_dce"
echo "driver.dce_far_ps = $&far_dce"
echo "driver.dce_input_ps = $&d_dce"

* Average the supply currents over whole 1010 and PRBS5 periods
meas tran iq_1010 avg i(vq8) from=275p to=1025p
meas tran id_1010 avg i(vdd8) from=275p to=1025p
meas tran iq avg i(vq8) from=1150p to=3087.5p
meas tran id avg i(vdd8) from=1150p to=3087.5p
meas tran iq6 avg i(vq6) from=1150p to=3087.5p
meas tran id6 avg i(vdd6) from=1150p to=3087.5p
let vddq_1010 = -iq_1010 / 1m
let vdd_1010 = -id_1010 / 1m
let vddq = -iq / 1m
let vdd = -id / 1m
let vddq6 = -iq6 / 1m
let vdd6 = -id6 / 1m
echo "driver.vddq_1010_ma = $&vddq_1010"
echo "driver.vdd_1010_ma = $&vdd_1010"
echo "driver.vddq_ma = $&vddq"
echo "driver.vdd_ma = $&vdd"
echo "driver.vddq6_ma = $&vddq6"
echo "driver.vdd6_ma = $&vdd6"
.endc
