* preamp testbench
* cells: pad termination vref_dac bias preamp sampler
.param vt_sigma=0
.csparam supply={vdd}

* preamplifier on its own supply source
Vdd vdd 0 {vdd}
Vdd_pre vdd_pre 0 {vdd}

* pad: 50 ohm source, 12 ps edges, steps across the reference at 300 ps and 700 ps
Vpad pad_src 0 dc 0.2 ac 1 pwl(0 0 300p 0 312p 0.38 700p 0.38 712p 0)
Rpad pad_src pad 50
Xpad pad 0 pad
Xterm pad 0 termination

* reference at code 24 (96 mV at tt), calibration off
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 0
Vcal cal 0 0
Vcalb calb 0 {vdd}
Xdac c0 c1 c2 c3 c4 c5 vref vdd 0 vref_dac
Xbias vbp vbn vdd 0 bias
Xpre pad vref cal calb vbp outp outn vdd_pre 0 preamp

* even and odd samplers, clocks through inverters
Vclock clock_src 0 pulse(0 {vdd} 50p 12p 12p 50.5p 125p)
Rclock clock_src clock_in 100
Nn_buf clock_mid clock_in 0 0 nmos_lvt l=20n nfin=4
Np_buf clock_mid clock_in vdd vdd pmos_lvt l=20n nfin=5
Nn_even clk clock_mid 0 0 nmos_lvt l=20n nfin=6
Np_even clk clock_mid vdd vdd pmos_lvt l=20n nfin=8
Nn_odd clkb clk 0 0 nmos_lvt l=20n nfin=6
Np_odd clkb clk vdd vdd pmos_lvt l=20n nfin=8
Cclock_mid clock_mid 0 2f
Cclk clk 0 2f
Cclkb clkb 0 2f
Xeven outp outn clk 0 0 0 0 0 0 q qb vdd 0 sampler
Xodd outp outn clkb 0 0 0 0 0 0 q_odd qb_odd vdd 0 sampler

* routing to the samplers, as in rx_bit
Cw_outp outp 0 {0.15f*wire_scale}
Cw_outn outn 0 {0.15f*wire_scale}

.control
* bring the pad to the reference through the source and termination divider
op
let divider = v(pad)/0.2
set divider = $&divider
let level = v(vref)/divider
alter vpad dc = $&level
op
let cm_mv = 500*(v(outp) + v(outn))
let current_ua = -1e6*i(vdd_pre)
let balance_mv = 1000*abs(v(pad) - v(vref))
if balance_mv > 0.1
  echo "Error: the pad sits $&balance_mv mV from the reference"
end
echo "preamp.output_cm_mv = $&cm_mv"
echo "preamp.current_ua = $&current_ua"

* small-signal gain from the pad node to the differential output
ac dec 40 100meg 100g
let gain = db(v(outp) - v(outn)) - db(v(pad))
meas ac gain_low find gain at=100meg
let corner_db = gain_low - 3
meas ac bandwidth when gain=$&corner_db fall=1
let linear = 10^(gain_low/20)
let gigahertz = bandwidth/1e9
echo "preamp.gain = $&linear"
echo "preamp.bw_ghz = $&gigahertz"

* repeat at code 48, near the highest pad level, where the tail has the least headroom
alter vc3 dc = 0
alter vc5 dc = $&supply
op
let level = v(vref)/$divider
alter vpad dc = $&level
ac dec 40 100meg 100g
let gain = db(v(outp) - v(outn)) - db(v(pad))
meas ac gain_top find gain at=100meg
let corner_db = gain_top - 3
meas ac bandwidth_top when gain=$&corner_db fall=1
let linear = 10^(gain_top/20)
let gigahertz = bandwidth_top/1e9
echo "preamp.gain_code48 = $&linear"
echo "preamp.bw_code48_ghz = $&gigahertz"

* gate error under calibration with the pad held low by the termination
alter vc3 dc = $&supply
alter vc5 dc = 0
alter vcal dc = $&supply
alter vcalb dc = 0
alter vpad dc = 0
op
let cal_error_mv = 1000*(v(xpre.pad_gate) - v(vref))
echo "preamp.cal_error_mv = $&cal_error_mv"

* delay from the pad crossing the reference to the output crossing zero
alter vcal dc = 0
alter vcalb dc = $&supply
tran 1p 1.1n
let difference = v(outp) - v(outn)
let margin = v(pad) - v(vref)
meas tran pad_up when margin=0 rise=1
meas tran out_up when difference=0 rise=1 td=$&pad_up
meas tran pad_down when margin=0 fall=1
meas tran out_down when difference=0 fall=1 td=$&pad_down
let rise_ps = (out_up - pad_up)*1e12
let fall_ps = (out_down - pad_down)*1e12
echo "preamp.delay_rise_ps = $&rise_ps"
echo "preamp.delay_fall_ps = $&fall_ps"
.endc
.end
