* duty_detector threshold with mismatch
.param vt_sigma=11m
.csparam supply={vdd}
.option rshunt=1e9

* taps held at complementary levels about half the supply
Vdd vdd 0 {vdd}
Vtap rtap 0 {vdd/2}
Etapb rtapb 0 vdd rtap 1
Xdetector rtap rtapb duty vdd 0 duty_detector

.control
* sweep the difference over 40 mV each way, 0.05 mV a step
let low = supply/2 - 20m
let high = supply/2 + 20m
dc vtap $&low $&high 25u
wrdata threshold.dat v(duty)
echo duty_detector.supply_volts = $&supply
quit
.endc
.end
