* vref_dac testbench
* cells: pad termination vref_dac bias preamp
.param vt_sigma=0
.csparam supply={vdd}
.csparam nominal_step={4m*vdd/0.7}

* supplies, with the ladder on its own source
Vdd vdd 0 {vdd}
Vdd_dac vdd_dac 0 {vdd}

* codes 31, 32, 31, 0 and 63 from 0, 1, 9, 17 and 21 ns, 15 ps edges through 1 kohm
Vc0 c0_src 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd} 17n {vdd} 17.015n 0 21n 0 21.015n {vdd})
Vc1 c1_src 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd} 17n {vdd} 17.015n 0 21n 0 21.015n {vdd})
Vc2 c2_src 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd} 17n {vdd} 17.015n 0 21n 0 21.015n {vdd})
Vc3 c3_src 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd} 17n {vdd} 17.015n 0 21n 0 21.015n {vdd})
Vc4 c4_src 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.015n 0 9n 0 9.015n {vdd} 17n {vdd} 17.015n 0 21n 0 21.015n {vdd})
Vc5 c5_src 0 dc 0 pwl(0 0 1n 0 1.015n {vdd} 9n {vdd} 9.015n 0 21n 0 21.015n {vdd})
Rc0 c0_src c0 1k
Rc1 c1_src c1 1k
Rc2 c2_src c2 1k
Rc3 c3_src c3 1k
Rc4 c4_src c4 1k
Rc5 c5_src c5 1k
Xdac c0 c1 c2 c3 c4 c5 vref vdd_dac 0 vref_dac

* load: the preamplifier's reference gate, pad at rest until the kickback run
Vpad pad_src 0 dc 0 pulse(0 0 100p 12p 12p 500p 2n)
Rpad pad_src pad 50
Xpad pad 0 pad
Xterm pad 0 termination
Xbias vbp vbn vdd 0 bias
Xpre pad vref 0 vdd vbp outp outn vdd 0 preamp

.control
* every code at DC
let levels = vector(64)
let code = 0
let bit = 0
while code < 64
  let bit = supply*(code - 2*floor(code/2))
  alter vc0 dc = $&bit
  let bit = supply*(floor(code/2) - 2*floor(code/4))
  alter vc1 dc = $&bit
  let bit = supply*(floor(code/4) - 2*floor(code/8))
  alter vc2 dc = $&bit
  let bit = supply*(floor(code/8) - 2*floor(code/16))
  alter vc3 dc = $&bit
  let bit = supply*(floor(code/16) - 2*floor(code/32))
  alter vc4 dc = $&bit
  let bit = supply*floor(code/32)
  alter vc5 dc = $&bit
  op
  let levels[code] = v(vref)
  destroy all
  let code = code + 1
end

* levels and steps against 4 mV scaled with the supply
let steps = levels[1,63] - levels[0,62]
let code0_mv = 1000*levels[0]
let code1_mv = 1000*levels[1]
let code31_mv = 1000*levels[31]
let code32_mv = 1000*levels[32]
let code63_mv = 1000*levels[63]
let nominal_mv = 1000*nominal_step
let smallest = 1000*vecmin(steps)
let largest = 1000*vecmax(steps)
let step_error = 100*vecmax(abs(steps/nominal_step - 1))
let reversed = steps le 0
let reversals = mean(reversed)*length(reversed)
let full_scale_error = 1000*(levels[63] - levels[0] - 63*nominal_step)
echo "vref_dac.code0_mv = $&code0_mv"
echo "vref_dac.code1_mv = $&code1_mv"
echo "vref_dac.code31_mv = $&code31_mv"
echo "vref_dac.code32_mv = $&code32_mv"
echo "vref_dac.code63_mv = $&code63_mv"
echo "vref_dac.step_nominal_mv = $&nominal_mv"
echo "vref_dac.step_min_mv = $&smallest"
echo "vref_dac.step_max_mv = $&largest"
echo "vref_dac.step_error_pct = $&step_error"
echo "vref_dac.reversals = $&reversals"
echo "vref_dac.full_scale_error_mv = $&full_scale_error"

* settling into 0.4 mV after one-code steps
let up_target = levels[32]
let down_target = levels[31]
let full_target = levels[63]
tran 1p 17n
let up_error = abs(v(vref) - up_target)
let down_error = abs(v(vref) - down_target)
meas tran settle_up when up_error=0.4m fall=last from=1n to=9n
meas tran settle_down when down_error=0.4m fall=last from=9n to=17n
meas tran dac_current avg i(vdd_dac) from=0 to=17n
let up_ps = 1e12*(settle_up - 1n)
let down_ps = 1e12*(settle_down - 9n)
let current_ua = -1e6*dac_current
echo "vref_dac.settle_31_to_32_ps = $&up_ps"
echo "vref_dac.settle_32_to_31_ps = $&down_ps"
echo "vref_dac.current_ua = $&current_ua"

* settling into 1 mV after the full-scale rise, on a coarser step
tran 4p 51n 0 4p
let full_error = abs(v(vref) - full_target)
meas tran settle_full when full_error=1m fall=last from=21n to=51n
let full_ns = 1e9*(settle_full - 21n)
echo "vref_dac.settle_0_to_63_ns = $&full_ns"

* kickback from a 0.19 V pad step into the preamplifier, code 31 held
alter @vpad[pulse] = [ 0 0.38 100p 12p 12p 500p 2n ]
tran 1p 1n
let kick = abs(v(vref) - down_target)
meas tran kickback max kick from=0 to=1n
let kickback_mv = 1000*kickback
echo "vref_dac.kickback_mv = $&kickback_mv"
.endc
.end
