sampler: trim transfer at the pad and decision time behind the preamplifier
* cells: pad termination bias preamp sampler
.param vt_sigma=0
.csparam supply={vdd}
.csparam rterm={50*rscale}
.param reference_level={vdd*9.6/70.4}
.csparam reference_start={reference_level}

Vdd vdd 0 {vdd}

* 8 GHz clocks through two inverters, odd sampler first so the even decision sees its kickback
Vclock_even even_src 0 pulse(0 {vdd} 62.5p 12p 12p 50.5p 125p)
Rclock_even even_src even_in 100
Nn_buf_even even_mid even_in 0 0 nmos_lvt l=20n nfin=4
Np_buf_even even_mid even_in vdd vdd pmos_lvt l=20n nfin=5
Nn_even clk even_mid 0 0 nmos_lvt l=20n nfin=6
Np_even clk even_mid vdd vdd pmos_lvt l=20n nfin=8
Cmid_even even_mid 0 2f
Cclk clk 0 2f
Vclock_odd odd_src 0 pulse(0 {vdd} 0 12p 12p 50.5p 125p)
Rclock_odd odd_src odd_in 100
Nn_buf_odd odd_mid odd_in 0 0 nmos_lvt l=20n nfin=4
Np_buf_odd odd_mid odd_in vdd vdd pmos_lvt l=20n nfin=5
Nn_odd clk_odd odd_mid 0 0 nmos_lvt l=20n nfin=6
Np_odd clk_odd odd_mid vdd vdd pmos_lvt l=20n nfin=8
Cmid_odd odd_mid 0 2f
Cclk_odd clk_odd 0 2f

* pad through 50 ohm into the termination
Vpad pad_src 0 dc 0.19 pulse(0.19 0.19 288p 10p 10p 115p 250p)
Rpad pad_src pad 50
Xpad pad 0 pad
Xterm pad 0 termination

* reference at code 24, with the ladder's output resistance and decoupling
Vref vref_src 0 {reference_level}
Rref vref_src vref {20k*rscale}
Cref vref 0 {20f*cscale}

* preamplifier with the even and odd samplers, latch inputs as load
Xbias vbp vbn vdd 0 bias
Xpre pad vref 0 vdd vbp outp outn vdd 0 preamp
Vt0 t0 0 dc 0
Vt1 t1 0 dc 0
Vt2 t2 0 dc 0
Vt3 t3 0 dc 0
Vt4 t4 0 dc 0
Vt5 t5 0 dc 0
Xeven outp outn clk t0 t1 t2 t3 t4 t5 q qb vdd 0 sampler
Xodd outp outn clk_odd 0 0 0 0 0 0 q_odd qb_odd vdd 0 sampler
Nn_load_q q_load q 0 0 nmos_lvt l=20n nfin=2
Np_load_q q_load q vdd vdd pmos_lvt l=20n nfin=2
Nn_load_qb qb_load qb 0 0 nmos_lvt l=20n nfin=2
Np_load_qb qb_load qb vdd vdd pmos_lvt l=20n nfin=2

* Both set-reset latches start with q low. Left to the operating point they sit at mid-supply and
* resolve on numerical noise, which made the first decision depend on the search history.
.ic v(q)=0 v(qb)={vdd} v(q_odd)=0 v(qb_odd)={vdd}

.control
* search state lives in the constant plot, so it survives each run
let level = supply/2
let ratio = rterm/(rterm + 50)
let trips = vector(64)*0
let measured = vector(64)*0
let clamped = 0
let retried = 0
let reference = 0
let decision = 0
let period = 0
let upper = 0
let lower = 0
let gain = 0
let clock_rise = -1
let clock_next = -1
let edge_rise = -1
let edge_fall = -1
let q_rise = -1
let q_fall = -1

* check the clock period before any search
echo checking the clock
let source = reference_start/ratio
alter @vpad[pulse] = [ $&source $&source 288p 10p 10p 115p 250p ]
tran 1p 400p
meas tran clock_rise when v(clk)=$&level rise=2
meas tran clock_next when v(clk)=$&level rise=3
let period = (clock_next - clock_rise)*1e12
destroy all
echo sampler.clock_period_ps = $&period
let clock_good = abs(period - 125) lt 1
if clock_good = 0
  echo clock period off, no search run
end

* index 32 + m is code +m and index 31 - m is code -m, searched as +0, -0, +1, -1, ...
let order = vector(64)
let position = 0
while position < 64
  let magnitude = floor(position/2)
  let order[position] = 32 + magnitude
  if position - 2*magnitude > 0
    let order[position] = 31 - magnitude
  end
  let position = position + 1
end

* bisect the pad level where the first even decision flips, for each code
let position = 0
while (position < 64) & (clock_good > 0)
  let index = order[position]
  let magnitude = index - 32
  let sign = 0
  if index < 32
    let magnitude = 31 - index
    let sign = supply
  end
  alter vt5 dc = $&sign
  let bit = supply*(magnitude - 2*floor(magnitude/2))
  alter vt0 dc = $&bit
  let bit = supply*(floor(magnitude/2) - 2*floor(magnitude/4))
  alter vt1 dc = $&bit
  let bit = supply*(floor(magnitude/4) - 2*floor(magnitude/8))
  alter vt2 dc = $&bit
  let bit = supply*(floor(magnitude/8) - 2*floor(magnitude/16))
  alter vt3 dc = $&bit
  let bit = supply*floor(magnitude/16)
  alter vt4 dc = $&bit

  * predict the trip point from the same sign's last two codes
  let centre = reference_start
  let half = 0.12
  let steps = 10
  if position = 1
    let centre = reference + trips[32]/1000
    let half = 0.006
    let steps = 6
  end
  if position = 2
    let centre = reference + trips[32]/1000
    let half = 0.012
    let steps = 7
  end
  if position = 3
    let centre = reference + (trips[31] - trips[33] + trips[32])/1000
    let half = 0.006
    let steps = 6
  end
  if position > 3
    let last = order[position - 2]
    let before = order[position - 4]
    let centre = reference + (2*trips[last] - trips[before])/1000
    let half = 0.006
    let steps = 6
  end

  let attempt = 0
  while attempt < 2
    let low = centre - half
    let high = centre + half
    let step = 0
    while step < steps
      let middle = (low + high)/2
      let source = middle/ratio
      alter @vpad[pulse] = [ $&source $&source 288p 10p 10p 115p 250p ]
      tran 1p 160p
      let reference = v(vref)[length(v(vref)) - 1]
      let decision = v(q)[length(v(q)) - 1]
      destroy all
      if decision > level
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let edge = (low = centre - half) | (high = centre + half)
    let attempt = 2
    if edge > 0
      if half > 0.1
        let clamped = clamped + 1
        echo code index $&index clamped at the search window
      else
        let retried = retried + 1
        echo code index $&index left its predicted window, searching the whole window
        let centre = reference_start
        let half = 0.12
        let steps = 10
        let attempt = 1
      end
    end
  end
  if edge = 0
    let trips[index] = 1000*((low + high)/2 - reference)
    let measured[index] = 1
    let value = trips[index]
    if index < 32
      echo code -$&magnitude trips at $&value mV
    else
      echo code +$&magnitude trips at $&value mV
    end
  end
  let position = position + 1
end

* trip point of every code
let index = 0
while index < 64
  if measured[index] > 0
    let value = trips[index]
    if index < 32
      let magnitude = 31 - index
      echo sampler.trim_trip_minus$&magnitude{}_mv = $&value
    else
      let magnitude = index - 32
      echo sampler.trim_trip_plus$&magnitude{}_mv = $&value
    end
  end
  let index = index + 1
end

* steps between adjacent codes, leaving out -0 to +0
let count = 0
let largest = 0
let smallest = 1000
let index = 0
while index < 63
  if (index ne 31) & (measured[index] > 0) & (measured[index + 1] > 0)
    let change = trips[index + 1] - trips[index]
    let count = count + 1
    if abs(change) > largest
      let largest = abs(change)
    end
    if change < smallest
      let smallest = change
    end
  end
  let index = index + 1
end

* figures of the transfer, withheld when a search clamped
echo sampler.trim_searches_clamped = $&clamped
echo sampler.trim_searches_retried = $&retried
if (clamped = 0) & (clock_good > 0)
  let value = trips[32]
  echo sampler.trim_offset_code0_mv = $&value
  let value = trips[32] - trips[31]
  echo sampler.trim_zero_split_mv = $&value
  let value = trips[63] - trips[32]
  echo sampler.trim_range_plus_mv = $&value
  let value = trips[32] - trips[0]
  echo sampler.trim_range_minus_mv = $&value
  echo sampler.trim_steps_measured = $&count
  echo sampler.trim_step_max_mv = $&largest
  echo sampler.trim_step_min_mv = $&smallest
end

* preamplifier gain about the code-0 trip point, for the input levels below
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
let centre = reference + trips[32]/1000
let source = (centre + 0.01)/ratio
alter vpad dc = $&source
op
let upper = v(outp) - v(outn)
destroy all
let source = (centre - 0.01)/ratio
alter vpad dc = $&source
op
let lower = v(outp) - v(outn)
destroy all
let gain = abs(upper - lower)/0.02
echo sampler.preamp_gain = $&gain

* decision time from the clock edge to q at half supply, input swapped every even cycle
foreach millivolts 5 50
  echo decision time at $millivolts mV
  let clock_rise = -1
  let edge_rise = -1
  let edge_fall = -1
  let q_rise = -1
  let q_fall = -1
  let offset = $millivolts/(1000*gain)
  let source_low = (centre - offset)/ratio
  let source_high = (centre + offset)/ratio
  alter @vpad[pulse] = [ $&source_low $&source_high 288p 10p 10p 115p 250p ]
  tran 1p 560p
  meas tran clock_rise when v(clk)=$&level rise=2
  meas tran edge_rise when v(clk)=$&level rise=3
  meas tran edge_fall when v(clk)=$&level rise=4
  meas tran q_rise when v(q)=$&level rise=1 td=$&edge_rise
  meas tran q_fall when v(q)=$&level fall=1 td=$&edge_fall
  let period = (edge_rise - clock_rise)*1e12
  let rise_time = (q_rise - edge_rise)*1e12
  let fall_time = (q_fall - edge_fall)*1e12
  if (abs(period - 125) < 1) & (q_rise > edge_rise) & (q_fall > edge_fall)
    echo sampler.decision_rise_$millivolts{}mv_ps = $&rise_time
    echo sampler.decision_fall_$millivolts{}mv_ps = $&fall_time
  else
    echo wrong or missing decision at $millivolts mV, no decision time
  end
  destroy all
end
.endc
.end
