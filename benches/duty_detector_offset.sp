* duty_detector threshold with mismatch
.param vt_sigma=11m
.csparam supply={vdd}
.option rshunt=1e9

* spine held at a level about half the supply
Vdd vdd 0 {vdd}
Vspine spine 0 {vdd/2}
Xdetector spine duty vdd 0 duty_detector

.control
* sweep the spine level 20 mV each way, 0.025 mV a step
let low = supply/2 - 20m
let high = supply/2 + 20m
dc vspine $&low $&high 25u
wrdata threshold.dat v(duty)
echo duty_detector.supply_volts = $&supply
quit
.endc
.end
