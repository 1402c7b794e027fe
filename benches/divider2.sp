* divider2 testbench
* cells: divider2 dlatch mux2
.param vt_sigma=0
.param tck=300p period=125p

* Shunt every node with 1 Gohm to ground. The FF operating point fails to converge without it,
* because stack nodes between two off devices are left with almost no conductance at 0 C.
.option rshunt=1e9

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

* supply the divider apart from the bench
Vdivider vdivider 0 {vdd}
Vbench vb 0 {vdd}

* hold the clock low until tck, then run it through two inverters each, edges a tenth of the period
Vclk sclk 0 pulse(0 {vdd} {tck} {period/10} {period/10} {0.4*period} {period})
Vclkb sclkb 0 pulse({vdd} 0 {tck} {period/10} {period/10} {0.4*period} {period})
Xclka sclk nclk vb 0 drive fins=3
Xclkba sclkb nclkb vb 0 drive fins=3
Xclk nclk clk vb 0 drive fins=8
Xclkb nclkb clkb vb 0 drive fins=8
Cw_nclk nclk 0 {0.15f*wire_scale}
Cw_nclkb nclkb 0 {0.15f*wire_scale}
Cw_clk clk 0 {2f*wire_scale}
Cw_clkb clkb 0 {2f*wire_scale}

* release the reset 100 ps before the first clock rise
Vrst nrst 0 pwl(0 0 {tck-100p} 0 {tck-88p} {vdd})
Xrst nrst rst vb 0 drive
Cw_rst rst 0 {0.15f*wire_scale}

* load the divider as the serializer's first, with the second divider, six latches and two muxes
Xdivider clk clkb rst ck4 ck4b vdivider 0 divider2
Xnext ck4 ck4b rst ck2 ck2b vb 0 divider2
Xlatch1 0 ck4b ck4 l1 l1b vb 0 dlatch
Xlatch2 0 ck4b ck4 l2 l2b vb 0 dlatch
Xlatch3 0 ck4 ck4b l3 l3b vb 0 dlatch
Xlatch4 0 ck4b ck4 l4 l4b vb 0 dlatch
Xlatch5 0 ck4b ck4 l5 l5b vb 0 dlatch
Xlatch6 0 ck4 ck4b l6 l6b vb 0 dlatch
Xmux1 0 0 ck4 ck4b m1 vb 0 mux2
Xmux2 0 0 ck4 ck4b m2 vb 0 mux2
Cw_ck4 ck4 0 {2f*wire_scale}
Cw_ck4b ck4b 0 {2f*wire_scale}

.tran 1p {tck+17*period+50p}
.control
* start at 8 GHz with the bisection bounds
setplot const
let rate = 8
let low_rate = 8
let high_rate = 48
let clk_q_rise = 0
let clk_q_fall = 0
let clk_qb_rise = 0
let clk_qb_fall = 0
let first_edge = 0
let bound = high_rate
let errors_8ghz = 0
let trial = 0

* run at 8 GHz and at one bound, then bisect the clock rate
while trial < 9
  if trial = 1
    let rate = bound
  end
  if trial > 1
    let rate = (low_rate + high_rate)/2
  end
  let clock_period = 1/(rate*1e9)
  alterparam period = $&clock_period
  reset
  run
  let half = v(vb)[0]/2

  * count samples of q that miss, high after odd clock rises and low after even ones
  meas tran first when v(clk)=$&half rise=1
  let errors = 0
  let k = 1
  while k <= 16
    let before_next = first + k*clock_period - 1e-12
    meas tran level find v(ck4) at=$&before_next
    let expected = k - 2*floor(k/2)
    if (level > half) ne expected
      let errors = errors + 1
    end
    let k = k + 1
  end

  * bisect upwards from 8 GHz if the divider counts there, otherwise downwards
  if trial = 0
    let errors_8ghz = errors
    if errors > 0
      let high_rate = 8
      let low_rate = 1
      let bound = low_rate
    end
  end
  if trial = 1
    if (errors = 0) ne (errors_8ghz > 0)
      echo "Error: the divider gives the same result at $&rate GHz as at 8 GHz"
    end
  end
  if trial > 1
    if errors = 0
      let low_rate = rate
    else
      let high_rate = rate
    end
  end

  * measure clock-to-q and the phase after reset at 8 GHz
  if trial = 0
    meas tran second when v(clk)=$&half rise=2
    let error_ps = abs(second - first - 125e-12)*1e12
    if error_ps > 1
      echo "Error: clock period off by $&error_ps ps"
    end
    meas tran q_up when v(ck4)=$&half rise=1
    let first_edge = floor((q_up - first)/clock_period) + 1
    meas tran edge_up when v(clk)=$&half rise=5
    meas tran edge_down when v(clk)=$&half rise=6
    meas tran q_rise when v(ck4)=$&half rise=1 td=$&edge_up
    meas tran q_fall when v(ck4)=$&half fall=1 td=$&edge_down
    meas tran qb_fall when v(ck4b)=$&half fall=1 td=$&edge_up
    meas tran qb_rise when v(ck4b)=$&half rise=1 td=$&edge_down
    let clk_q_rise = (q_rise - edge_up)*1e12
    let clk_q_fall = (q_fall - edge_down)*1e12
    let clk_qb_rise = (qb_rise - edge_down)*1e12
    let clk_qb_fall = (qb_fall - edge_up)*1e12
  end

  destroy $curplot
  setplot const
  let trial = trial + 1
end

* print the figures
let step = high_rate - low_rate
echo "divider2.clk_to_q_rise_ps = $&clk_q_rise"
echo "divider2.clk_to_q_fall_ps = $&clk_q_fall"
echo "divider2.clk_to_qb_rise_ps = $&clk_qb_rise"
echo "divider2.clk_to_qb_fall_ps = $&clk_qb_fall"
echo "divider2.first_rise_edge = $&first_edge"
echo "divider2.errors_8ghz = $&errors_8ghz"
echo "divider2.max_rate_ghz = $&low_rate"
echo "divider2.max_rate_resolution_ghz = $&step"
.endc
