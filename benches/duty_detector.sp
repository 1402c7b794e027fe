* duty_detector testbench
* cells: duty_detector
.param vt_sigma=0
.csparam supply={vdd}
.option rshunt=1e9 klu

* Each copy's spine is an ideal 8 GHz clock with 8 ps edges. A copy holds one duty-cycle error d
* (high time less 62.5 ps) until the clock period that starts at switch, from which its falling
* edges move to another. The move is a trapezoid in series with the clock, because a switched
* or behavioural source stalled the time step.
.param period=125p edge=8p launch=20p switch={launch + 24*period}
.param start_a=-3p final_a=1p
.param start_b=3p final_b=-1p
.param start_c=-2.5p final_c=0.1p

.subckt stepped_clock spine vdd vss start=0 final=0
Vclock held vss pulse(0 {vdd} {launch} {edge} {edge} {period/2 + start - edge} {period})
Vmove spine held pulse(0 {vdd*(final - start)/edge} {switch + period/2 + min(start, final)} {abs(final - start)}
+ {abs(final - start)} {edge - abs(final - start)} {period})
.ends stepped_clock

* copy a, -3 ps then +1 ps
Xclock_a spine_a vdd_a 0 stepped_clock start={start_a} final={final_a}
Vdd_a vdd_a 0 {vdd}
Xdetector_a spine_a duty_a vdd_a 0 duty_detector

* copy b, +3 ps then -1 ps
Xclock_b spine_b vdd_b 0 stepped_clock start={start_b} final={final_b}
Vdd_b vdd_b 0 {vdd}
Xdetector_b spine_b duty_b vdd_b 0 duty_detector

* copy c, one slow-corner clock_vref code up to 0.1 ps past the threshold
Xclock_c spine_c vdd_c 0 stepped_clock start={start_c} final={final_c}
Vdd_c vdd_c 0 {vdd}
Xdetector_c spine_c duty_c vdd_c 0 duty_detector

* The spine's averaging nodes start at their ideal averages for the first duty cycle, because
* from half the supply they would take some 40 ns to settle.
.ic v(xdetector_a.pole_p)={vdd*(0.5 + start_a/period)} v(xdetector_a.average_p)={vdd*(0.5 + start_a/period)}
.ic v(xdetector_b.pole_p)={vdd*(0.5 + start_b/period)} v(xdetector_b.average_p)={vdd*(0.5 + start_b/period)}
.ic v(xdetector_c.pole_p)={vdd*(0.5 + start_c/period)} v(xdetector_c.average_p)={vdd*(0.5 + start_c/period)}

* static copy for the threshold sweep
Vdd_s vdd_s 0 {vdd}
Vspine_s spine_s 0 {vdd/2}
Xdetector_s spine_s duty_s vdd_s 0 duty_detector

.control
let half = supply/2
let volts_per_ps = supply/125

* threshold without mismatch: the spine level, 0.01 mV a step, at which the output flips
let low = supply/2 - 5m
let high = supply/2 + 5m
dc vspine_s $&low $&high 10u
meas dc spine_flip when v(duty_s)=$&half rise=1
let threshold_ps = (spine_flip - supply/2)/volts_per_ps
echo duty_detector.threshold_ps = $&threshold_ps

* clocked copies: decisions just before the step and 60 ns after it
* A 20 or 25 ps cap stopped on a time step too small near 12.7 ns, so the cap is 10 ps.
tran 2p 63n 0 10p
meas tran before_a avg v(duty_a) from=2.5n to=3.0n
meas tran before_b avg v(duty_b) from=2.5n to=3.0n
meas tran before_c avg v(duty_c) from=2.5n to=3.0n
meas tran after_a avg v(duty_a) from=61n to=63n
meas tran after_b avg v(duty_b) from=61n to=63n
meas tran after_c avg v(duty_c) from=61n to=63n
let output_minus3 = before_a/supply
let output_plus3 = before_b/supply
let output_minus2p5 = before_c/supply
let output_plus1 = after_a/supply
let output_minus1 = after_b/supply
let output_plus0p1 = after_c/supply
echo duty_detector.output_minus3 = $&output_minus3
echo duty_detector.output_plus3 = $&output_plus3
echo duty_detector.output_minus2p5 = $&output_minus2p5
echo duty_detector.output_plus1 = $&output_plus1
echo duty_detector.output_minus1 = $&output_minus1
echo duty_detector.output_plus0p1 = $&output_plus0p1

* settling after each step: the output's flip, and the spine average to within 0.1 ps of its
* final value, which for copy c is the half-supply reference
meas tran flip_a when v(duty_a)=$&half rise=1 td=3.02n
meas tran flip_b when v(duty_b)=$&half fall=1 td=3.02n
meas tran flip_c when v(duty_c)=$&half rise=1 td=3.02n
let difference_c = v(xdetector_c.average_p) - v(xdetector_c.average_n)
meas tran average_c when difference_c=0 rise=1 td=3.02n
let flip_a_ns = (flip_a - 3.02n)*1e9
let flip_b_ns = (flip_b - 3.02n)*1e9
let flip_c_ns = (flip_c - 3.02n)*1e9
let average_c_ns = (average_c - 3.02n)*1e9
echo duty_detector.flip_minus3_to_plus1_ns = $&flip_a_ns
echo duty_detector.flip_plus3_to_minus1_ns = $&flip_b_ns
echo duty_detector.flip_one_code_ns = $&flip_c_ns
echo duty_detector.average_one_code_ns = $&average_c_ns

* supply with the output high and low, and the ripple left on the spine average
meas tran supply_high avg i(vdd_a) from=53n to=63n
meas tran supply_low avg i(vdd_b) from=53n to=63n
meas tran ripple pp v(xdetector_a.average_p) from=53n to=63n
let supply_high_ua = -1e6*supply_high
let supply_low_ua = -1e6*supply_low
let ripple_mv = 1000*ripple
let ripple_ps = ripple/volts_per_ps
echo duty_detector.supply_high_ua = $&supply_high_ua
echo duty_detector.supply_low_ua = $&supply_low_ua
echo duty_detector.ripple_mv = $&ripple_mv
echo duty_detector.ripple_ps = $&ripple_ps
quit
.endc
.end
