* clock_receiver testbench
* cells: bias vref_dac clock_receiver clock_buffer divider2
.param vt_sigma=0
.csparam supply={vdd}
.option rshunt=1e9
.include circuits/clock_path.inc

* receiver on its own supply, the spine and its 17 line inputs on another
Vrx vrx 0 {vdd}
Vdd vdd 0 {vdd}
Xbias vbp vbn vdd 0 bias
Xreceiver pad cvref vbp rx_out rx_outb vrx 0 clock_receiver
Xspine rx_out spine tap tapb vdd 0 clock_spine
Xline spine vdd 0 line_input

* clock_vref at code 24
Vcv0 cv0 0 0
Vcv1 cv1 0 0
Vcv2 cv2 0 0
Vcv3 cv3 0 {vdd}
Vcv4 cv4 0 {vdd}
Vcv5 cv5 0 0
Xcvref cv0 cv1 cv2 cv3 cv4 cv5 cvref vdd 0 vref_dac

* clock pad: a ramp up and back at 40 mV/ns for the trip points, then from 2.3 ns 1010 at 8 GHz,
* 0 to 190 mV with 25 ps 20-80 edges
Vramp ramp 0 pwl(0 0.09 100p 0.09 1100p 0.13 2100p 0.09 2200p 0)
Vpad pad ramp pulse(0 0.19 2300p 41.7p 41.7p 20.8p 125p)

* The hold latch is given the low pad's state, because without it the operating point took
* source stepping and 3000 iterations.
.ic v(xreceiver.level_c)={vdd}

.control
let half = supply/2

* Against 1 ps, a 4 ps cap moved the offset by under 0.01 mV and the duty-cycle errors by under
* 0.2 ps.
tran 0.5p 3300p 0 4p

* input-referred offset: the middle of the ramp's rising and falling trips, where the
* receiver's lag cancels; their spread is the hysteresis plus twice the lag at 40 mV/ns
meas tran trip_up when v(rx_out)=$&half rise=1
meas tran trip_down when v(rx_out)=$&half fall=1 td=$&trip_up
meas tran pad_up find v(pad) at=trip_up
meas tran pad_down find v(pad) at=trip_down
meas tran reference find v(cvref) at=trip_up
let offset_mv = 1000*((pad_up + pad_down)/2 - reference)
let trip_spread_mv = 1000*(pad_up - pad_down)
echo clock_receiver.offset_mv = $&offset_mv
echo clock_receiver.trip_spread_mv = $&trip_spread_mv

* duty cycle and supply over the last whole period, from the pad's crossings of 95 mV
meas tran pad_first when v(pad)=0.095 rise=1 td=2900p
let after = pad_first + 100p
meas tran pad_second when v(pad)=0.095 rise=1 td=$&after
meas tran out_rise when v(rx_out)=$&half rise=1 td=$&pad_first
meas tran out_fall when v(rx_out)=$&half fall=1 td=$&out_rise
meas tran spine_rise when v(spine)=$&half rise=1 td=$&pad_first
meas tran spine_fall when v(spine)=$&half fall=1 td=$&spine_rise
meas tran supply avg i(vrx) from=$&pad_first to=$&pad_second
let period = 1e12*(pad_second - pad_first)
let duty_error = 1e12*(out_fall - out_rise) - 62.5
let spine_duty_error = 1e12*(spine_fall - spine_rise) - 62.5
let supply_ua = -1e6*supply
echo clock_receiver.period_ps = $&period
echo clock_receiver.duty_cycle_error_ps = $&duty_error
echo clock_receiver.spine_duty_cycle_error_ps = $&spine_duty_error
echo clock_receiver.supply_ua = $&supply_ua
quit
.endc
.end
