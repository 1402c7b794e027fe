* duty_detector taps: retime tap duty-cycle error with mismatch
.param vt_sigma=11m
.option rshunt=1e9

* spine stand-in with 12 ps edges, high for exactly 62.5 ps at half the supply
Vdd vdd 0 {vdd}
Vspine spine 0 pulse(0 {vdd} 20p 12p 12p 50.5p 125p)
Vreset rst 0 0

* retime taps with the first divider and the detector's averaging resistors as their loads
Xrtap spine rtapb vdd 0 clock_buffer
Xrtap2 rtapb rtap vdd 0 clock_buffer
Xrdiv2 rtap rtapb rst rhalf rhalfb vdd 0 divider2
Vaverage average 0 {vdd/2}
Rdetector_p rtap average {100k*rscale}
Rdetector_n rtapb average {100k*rscale}
Cw_rtap rtap 0 {2f*wire_scale}
Cw_rtapb rtapb 0 {2f*wire_scale}
Cw_rhalf rhalf 0 {2f*wire_scale}
Cw_rhalfb rhalfb 0 {2f*wire_scale}

.control
tran 0.5p 1000p 0 1p
wrdata taps.txt v(rtap) v(rtapb)
quit
.endc
.end
