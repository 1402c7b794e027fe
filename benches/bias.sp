bias: operating point, start-up from zero and a preamplifier tail on vbp
* cells: bias preamp clock_receiver
.param vt_sigma=0
.csparam supply={vdd}

* supplies step up from zero in 20 ps, the bias and one preamplifier on their own sources
Vbias vdd_bias 0 dc {vdd} pwl(0 0 20p {vdd})
Vpre vdd_pre 0 dc {vdd} pwl(0 0 20p {vdd})
Vdd vdd 0 dc {vdd} pwl(0 0 20p {vdd})

* vbp loads: data and clock-pad preamplifiers and the clock receiver, inputs balanced
Vpad pad 0 0.19
Vref vref 0 0.19
Xbias vbp vbn vdd_bias 0 bias
Xpre pad vref 0 vdd vbp outp outn vdd_pre 0 preamp
Xpre_clock pad vref 0 vdd vbp outp_clock outn_clock vdd 0 preamp
Xreceiver pad vref vbp out outb vdd 0 clock_receiver

.control
* find the operating point
echo finding the operating point
op
let vbp_mv = 1e3*v(vbp)
let vbn_mv = 1e3*v(vbn)
let branch_ua = 1e6*@n.xbias.nn_diode[ids]
let supply_ua = -1e6*i(vbias)
let tail_ua = -1e6*i(vpre)
let leak_na = 1e9*@n.xbias.nn_kick[ids]
echo bias.vbp_mv = $&vbp_mv
echo bias.vbn_mv = $&vbn_mv
echo bias.branch_ua = $&branch_ua
echo bias.supply_ua = $&supply_ua
echo bias.tail_ua = $&tail_ua
echo bias.startup_leak_na = $&leak_na
set vbp_final = "$&v(vbp)"
set vbn_final = "$&v(vbn)"

* settle from every node at zero
* A figure is printed only when the node ends the run inside its 2 mV band, so a bias that
* never settles leaves the figure missing rather than reporting the time it left the band.
echo starting from zero
tran 1p 3n uic
let vbp_error = abs(v(vbp) - $vbp_final)
let vbn_error = abs(v(vbn) - $vbn_final)
let last = length(time) - 1
if vbp_error[last] < 0.002
  meas tran vbp_settle when vbp_error=0.002 cross=last
  let settle_ps = 1e12*vbp_settle
  echo bias.vbp_settle_ps = $&settle_ps
else
  echo vbp is outside its band at the end of the run
end
if vbn_error[last] < 0.002
  meas tran vbn_settle when vbn_error=0.002 cross=last
  let settle_ps = 1e12*vbn_settle
  echo bias.vbn_settle_ps = $&settle_ps
else
  echo vbn is outside its band at the end of the run
end

* ramp the supplies over 100 ns, where only Rstart can fire the kick
echo ramping the supplies over 100 ns
set rail = "$&supply"
alter @vbias[pwl] = [ 0 0 100n $rail ]
alter @vpre[pwl] = [ 0 0 100n $rail ]
alter @vdd[pwl] = [ 0 0 100n $rail ]
tran 10p 110n 0 50p uic
let ramp_mv = 1e3*abs(v(vbp)[length(time) - 1] - $vbp_final)
echo bias.ramp_error_mv = $&ramp_mv
.endc
.end
