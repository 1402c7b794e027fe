* rx_timing testbench
* cells: pad termination vref_dac bias preamp sampler dlatch divider2 retime
.param vt_sigma=0
.csparam supply={vdd}
.include circuits/deser4.inc
.include circuits/rx_bit.inc

* Shunt every node with 1 Gohm to ground, or the operating point of the deserialisers fails.
.option rshunt=1e9

* receive bit and its bias on their own supply source
Vdd vdd 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}

* pad: 50 ohm source with 12 ps edges
Vpad pad_src 0 pwl(0 0 1n 0)
Vdata pad_data pad_src pulse(0 0 0 12p 12p 50.5p 125p)
Rpad pad_data pad 50

* reference at code 24, calibration off, trims at 0, deserialisers held in reset
Vvc0 vc0 0 0
Vvc1 vc1 0 0
Vvc2 vc2 0 0
Vvc3 vc3 0 {vdd}
Vvc4 vc4 0 {vdd}
Vvc5 vc5 0 0
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vtrim trim 0 0
Vrst rst 0 pwl(0 {vdd} 1n {vdd})
Vrclk rclk 0 0
Xbias vbp vbn vdd_rx 0 bias
Xrx pad vc0 vc1 vc2 vc3 vc4 vc5 cal calb vbp clk clkb rst trim trim trim trim trim trim
+ trim trim trim trim trim trim rclk q0 q1 q2 q3 q4 q5 q6 q7 vdd_rx 0 rx_bit

* 8 GHz clock through inverters
Vclock clock_src 0 pulse(0 {vdd} 50p 12p 12p 50.5p 125p)
Rclock clock_src clock_in 100
Nn_buf clock_mid clock_in 0 0 nmos_lvt l=20n nfin=4
Np_buf clock_mid clock_in vdd vdd pmos_lvt l=20n nfin=5
Nn_even clk clock_mid 0 0 nmos_lvt l=20n nfin=6
Np_even clk clock_mid vdd vdd pmos_lvt l=20n nfin=8
Nn_odd clkb clk 0 0 nmos_lvt l=20n nfin=6
Np_odd clkb clk vdd vdd pmos_lvt l=20n nfin=8
Cclock_mid clock_mid 0 2f
Cclk clk 0 2f
Cclkb clkb 0 2f

.control
* loop variables live in the constant plot, so they survive each run
let apertures = vector(2)
let level = supply/2
let pass = 0
let sense = 0
let early = 0
let late = 0
let step = 0
let middle = 0
let edge = 0
let decision = 0
let high_level = 0
let low_level = 0
let clamped = 0

* bisect the step time that flips the even decision at the third clock edge
* The pad starts low in both directions and reaches its first level by 22 ps, because at ss
* the operating point with the pad high fails to converge.
while pass < 2
  let sense = 1 - 2*pass
  let high_level = 0.19 + 0.19*sense
  let low_level = 0.19 - 0.19*sense
  let early = 100e-12
  let late = 340e-12
  let step = 0
  while step < 11
    let middle = (early + late)/2
    let edge = middle + 12e-12
    alter @vpad[pwl] = [ 0 0 10p 0 22p $&low_level $&middle $&low_level $&edge $&high_level 1e-9 $&high_level ]
    tran 1p 440p
    let decision = v(xrx.qe)[length(v(xrx.qe)) - 1]
    destroy all
    if sense*(decision - level) > 0
      let early = middle
    else
      let late = middle
    end
    let step = step + 1
  end
  if (early < 101e-12) | (late > 339e-12)
    let clamped = clamped + 1
  end
  let middle = (early + late)/2
  let edge = middle + 12e-12
  alter @vpad[pwl] = [ 0 0 10p 0 22p $&low_level $&middle $&low_level $&edge $&high_level 1e-9 $&high_level ]
  tran 1p 440p
  let margin = sense*(v(pad) - v(xrx.vref))
  meas tran pad_cross when margin=0 rise=1
  meas tran clock_edge when v(clk)=$&level rise=3
  let apertures[pass] = (clock_edge - pad_cross)*1e12
  destroy all
  let pass = pass + 1
end
let rise_ps = apertures[0]
let fall_ps = apertures[1]
let mean_ps = (rise_ps + fall_ps)/2
echo "rx_timing.aperture_rise_ps = $&rise_ps"
echo "rx_timing.aperture_fall_ps = $&fall_ps"
echo "rx_timing.aperture_mean_ps = $&mean_ps"
if clamped > 0
  echo "Error: the aperture search reached an end of its window"
end

* supply current of the bias and receive bit with 1010 data at 16 Gb/s, deserialisers running, retime clock held
alter @vpad[pwl] = [ 0 0 1e-9 0 ]
alter @vdata[pulse] = [ 0 0.38 0 12p 12p 50.5p 125p ]
alter @vrst[pwl] = [ 0 $&supply 200p $&supply 212p 0 ]
tran 1p 2.1n
meas tran receiver_current avg i(vdd_rx) from=0.5n to=2.1n
let current_ua = -receiver_current*1e6
let energy_fj = -receiver_current*supply/16e9*1e15
echo "rx_timing.current_ua = $&current_ua"
echo "rx_timing.energy_fj_per_bit = $&energy_fj"
.endc
.end
