* deskew_line testbench
* cells: deskew_line
.param vt_sigma=0
.param code=0

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
Np out in vdd vdd pmos_slvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)}
.ends drive

Vline vdd 0 {vdd}
Vbench vb 0 {vdd}

* 8 GHz clock from a spine-sized driver into one 2 fF branch
Vclk nclk 0 pulse({vdd} 0 50p 12p 12p 50.5p 125p)
Xclk nclk in vb 0 drive fins=16
Cw_in in 0 {2f*wire_scale}

* code bits, groups in thermometer order
Vc0 c0 0 {vdd*(code - 2*floor(code/2))}
Vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vg0 g0 0 {floor(code/8) > 0 ? vdd : 0}
Vg1 g1 0 {floor(code/8) > 1 ? vdd : 0}
Vg2 g2 0 {floor(code/8) > 2 ? vdd : 0}
Vg3 g3 0 {floor(code/8) > 3 ? vdd : 0}
Vg4 g4 0 {floor(code/8) > 4 ? vdd : 0}
Vg5 g5 0 {floor(code/8) > 5 ? vdd : 0}
Vg6 g6 0 {floor(code/8) > 6 ? vdd : 0}

Xline in c0 c1 c2 g0 g1 g2 g3 g4 g5 g6 clk clkb vdd 0 deskew_line

* sampler and divider clock inputs
Xload clk sink vb 0 drive fins=8
Xloadb clkb sinkb vb 0 drive fins=8

.option klu
.save v(vdd) v(in) v(xline.n4) v(xline.n8) v(xline.n12) v(clk) v(clkb) i(vline)
.tran 1p 900p
.control
setplot const
let delays = vector(64)
let step_max = 0
let reversals = 0
let dce_max = 0
let skew_max = 0
let code = 0
while code < 64
  alterparam code = $&code
  reset
  run

  * follow the fourth rising edge through the line a quarter at a time
  * Each quarter is shorter than a period, so an edge lost at start-up cannot shift the count.
  let half = 0.5*v(vdd)[0]
  meas tran t_in when v(in)=$&half rise=4
  meas tran t_quarter when v(xline.n4)=$&half fall=1 td=$&t_in
  meas tran t_half when v(xline.n8)=$&half fall=1 td=$&t_quarter
  meas tran t_three when v(xline.n12)=$&half fall=1 td=$&t_half
  meas tran t_rise when v(clk)=$&half rise=1 td=$&t_three
  meas tran t_fall when v(clk)=$&half fall=1 td=$&t_rise
  let before = t_rise - 20p
  meas tran t_comp when v(clkb)=$&half fall=1 td=$&before
  let delay = (t_rise - t_in)*1e12
  let dce = abs((t_fall - t_rise)*1e12 - 62.5)
  let skew = abs(t_comp - t_rise)*1e12
  echo deskew.delay_$&code = $&delay

  * step, reversals and worst duty cycle so far
  let delays[code] = delay
  if code > 0
    let step = delay - delays[code - 1]
    if step > step_max
      let step_max = step
    end
    if step < 0
      let reversals = reversals + 1
    end
  end
  if dce > dce_max
    let dce_max = dce
  end
  if skew > skew_max
    let skew_max = skew
  end

  * line supply at the ends and near the zero-skew code
  if (code = 0) | (code = 27) | (code = 63)
    meas tran supply avg i(vline) from=400p to=900p
    let supply_ua = -supply*1e6
    echo deskew.supply_ua_$&code = $&supply_ua
  end
  destroy $curplot
  setplot const
  let code = code + 1
end

* summary over the codes
let mid = delays[32]
let early = mid - delays[0]
let late = delays[63] - mid
let range = delays[63] - delays[0]
let step_mean = range/63
let first = delays[0]
echo deskew.delay_code0_ps = $&first
echo deskew.step_mean_ps = $&step_mean
echo deskew.step_max_ps = $&step_max
echo deskew.range_ps = $&range
echo deskew.range_early_ps = $&early
echo deskew.range_late_ps = $&late
echo deskew.reversals = $&reversals
echo deskew.dce_max_ps = $&dce_max
echo deskew.complement_skew_max_ps = $&skew_max
.endc
