* dlatch testbench
* cells: dlatch mux2
.param vt_sigma=0
.param tck=300p period=125p
.param advance_rise=55p advance_fall=55p

* Shunt every node with 1 Gohm to ground. The FF operating point fails to converge without it,
* because stack nodes between two off devices are left with almost no conductance at 0 C.
.option rshunt=1e9

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

* supply the latch apart from the bench
Vlatch vlatch 0 {vdd}
Vbench vb 0 {vdd}

* hold the 8 GHz clock low until tck, then run it through two inverters each
Vclk sclk 0 pulse(0 {vdd} {tck} 12p 12p 50.5p {period})
Vclkb sclkb 0 pulse({vdd} 0 {tck} 12p 12p 50.5p {period})
Xclka sclk nclk vb 0 drive fins=3
Xclkba sclkb nclkb vb 0 drive fins=3
Xclk nclk clk vb 0 drive fins=8
Xclkb nclkb clkb vb 0 drive fins=8
Cw_nclk nclk 0 {0.15f*wire_scale}
Cw_nclkb nclkb 0 {0.15f*wire_scale}
Cw_clk clk 0 {2f*wire_scale}
Cw_clkb clkb 0 {2f*wire_scale}

* drive the data, inverted at the source
* The setup trials sit before the second and fourth clock falls. Clock-to-q launches follow
* in low phases, and d-to-q launches in high phases.
.param rise_setup={tck+1.5*period-advance_rise} fall_setup={tck+3.5*period-advance_fall}
.param rise_ckq={tck+4.5*period+30p} fall_ckq={tck+5.5*period+30p}
.param rise_dq={tck+7*period+20p} fall_dq={tck+8*period+20p}
Vd nd 0 pwl(0 {vdd} {rise_setup-6p} {vdd} {rise_setup+6p} 0 {fall_setup-6p} 0 {fall_setup+6p} {vdd}
+ {rise_ckq-6p} {vdd} {rise_ckq+6p} 0 {fall_ckq-6p} 0 {fall_ckq+6p} {vdd}
+ {rise_dq-6p} {vdd} {rise_dq+6p} 0 {fall_dq-6p} 0 {fall_dq+6p} {vdd})
Xd nd d vb 0 drive
Cw_d d 0 {0.15f*wire_scale}

* load the latch with the 8 GHz output muxes, as in the serializer's last stage
Xlatch d clk clkb q qb vlatch 0 dlatch
Xmux 0 q clk clkb y vb 0 mux2
Xmuxb 0 qb clk clkb yb vb 0 mux2

.tran 1p {tck+9*period+100p}
.control
* start from the search bounds of the advance before the clock fall
setplot const
let low_advance = -30e-12
let high_advance = 55e-12
let advance_r = high_advance
let advance_f = high_advance
let low_rise = low_advance
let low_fall = low_advance
let high_rise = high_advance
let high_fall = high_advance
let setup_rise = 0
let setup_fall = 0
let clk_q_rise = 0
let clk_q_fall = 0
let d_q_rise = 0
let d_q_fall = 0
let trial = 0

* run the passing bound, the failing bound, then bisect both advances together
while trial < 10
  if trial = 1
    let advance_r = low_advance
    let advance_f = low_advance
  end
  if trial > 1
    let advance_r = (low_rise + high_rise)/2
    let advance_f = (low_fall + high_fall)/2
  end
  alterparam advance_rise = $&advance_r
  alterparam advance_fall = $&advance_f
  reset
  run

  * check the clock period
  let half = v(vb)[0]/2
  meas tran clk2 when v(clk)=$&half rise=2
  meas tran clk3 when v(clk)=$&half rise=3
  let error_ps = abs(clk3 - clk2 - 125e-12)*1e12
  if error_ps > 1
    echo "Error: clock period off by $&error_ps ps"
  end

  * sample q of the rising and falling trials 50 ps after the clock falls
  meas tran close_rise when v(clk)=$&half fall=2
  meas tran close_fall when v(clk)=$&half fall=4
  let from_rise = close_rise - 80e-12
  let from_fall = close_fall - 80e-12
  meas tran d_rise when v(d)=$&half rise=1 td=$&from_rise
  meas tran d_fall when v(d)=$&half fall=1 td=$&from_fall
  let sample_rise = close_rise + 50e-12
  let sample_fall = close_fall + 50e-12
  meas tran q_rise find v(q) at=$&sample_rise
  meas tran q_fall find v(q) at=$&sample_fall
  let pass_rise = q_rise gt half
  let pass_fall = q_fall lt half

  * check that the bounds pass and fail, then narrow each interval
  if trial = 0
    if (pass_rise = 0) | (pass_fall = 0)
      echo "Error: setup trial at the passing bound failed"
    end
    let high_rise = advance_r
    let high_fall = advance_f
    let setup_rise = (close_rise - d_rise)*1e12
    let setup_fall = (close_fall - d_fall)*1e12
  end
  if trial = 1
    if (pass_rise = 1) | (pass_fall = 1)
      echo "Error: setup trial at the failing bound passed"
    end
    let low_rise = advance_r
    let low_fall = advance_f
  end
  if trial > 1
    if pass_rise = 1
      let high_rise = advance_r
      let setup_rise = (close_rise - d_rise)*1e12
    else
      let low_rise = advance_r
    end
    if pass_fall = 1
      let high_fall = advance_f
      let setup_fall = (close_fall - d_fall)*1e12
    else
      let low_fall = advance_f
    end
  end

  * measure clock-to-q and d-to-q in the first run
  if trial = 0
    meas tran open_rise when v(clk)=$&half rise=6
    meas tran open_fall when v(clk)=$&half rise=7
    meas tran q_up when v(q)=$&half rise=1 td=$&open_rise
    meas tran q_down when v(q)=$&half fall=1 td=$&open_fall
    let clk_q_rise = (q_up - open_rise)*1e12
    let clk_q_fall = (q_down - open_fall)*1e12
    meas tran transparent_rise when v(clk)=$&half rise=8
    meas tran transparent_fall when v(clk)=$&half rise=9
    meas tran d_up when v(d)=$&half rise=1 td=$&transparent_rise
    meas tran d_down when v(d)=$&half fall=1 td=$&transparent_fall
    meas tran q_follow_up when v(q)=$&half rise=1 td=$&d_up
    meas tran q_follow_down when v(q)=$&half fall=1 td=$&d_down
    let d_q_rise = (q_follow_up - d_up)*1e12
    let d_q_fall = (q_follow_down - d_down)*1e12
  end

  destroy $curplot
  setplot const
  let trial = trial + 1
end

* print the figures
let resolution = (high_rise - low_rise)*1e12
echo "dlatch.clk_to_q_rise_ps = $&clk_q_rise"
echo "dlatch.clk_to_q_fall_ps = $&clk_q_fall"
echo "dlatch.d_to_q_rise_ps = $&d_q_rise"
echo "dlatch.d_to_q_fall_ps = $&d_q_fall"
echo "dlatch.setup_rise_ps = $&setup_rise"
echo "dlatch.setup_fall_ps = $&setup_fall"
echo "dlatch.setup_resolution_ps = $&resolution"
.endc
