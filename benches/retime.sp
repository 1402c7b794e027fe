* retime testbench
* cells: retime
.param vt_sigma=0
.param tck=300p tdata=250p

* Shunt every node with 1 Gohm to ground. The FF operating point fails to converge without it,
* because stack nodes between two off devices are left with almost no conductance at 0 C.
.option rshunt=1e9

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sized per use: source impedance or load
Np out in vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)} $ same fins as the pull-down
.ends drive

* supplies
Vret vret 0 {vdd}
Vbench vb 0 {vdd}

* 2 GHz clock through two inverters
Vclk sclk 0 pulse(0 {vdd} {tck} 12p 12p 238p 500p)
Xclka sclk nclk vb 0 drive
Xclk nclk clk vb 0 drive fins=4
Cw_nclk nclk 0 {0.15f*wire_scale}
Cw_clk clk 0 {2f*wire_scale}

* eight patterns repeating every 2, 3, 4 or 8 cycles, changing tdata after the clock rise
.param t0={tck+tdata}
Vd0 nd0 0 pulse(0 {vdd} {t0} 12p 12p 488p 1000p)
Vd1 nd1 0 pulse(0 {vdd} {t0} 12p 12p 988p 2000p)
Vd2 nd2 0 pulse(0 {vdd} {t0} 12p 12p 1988p 4000p)
Vd3 nd3 0 pulse({vdd} 0 {t0} 12p 12p 488p 1000p)
Vd4 nd4 0 pulse({vdd} 0 {t0} 12p 12p 988p 2000p)
Vd5 nd5 0 pulse({vdd} 0 {t0} 12p 12p 1988p 4000p)
Vd6 nd6 0 pulse(0 {vdd} {t0} 12p 12p 488p 1500p)
Vd7 nd7 0 pulse(0 {vdd} {t0} 12p 12p 988p 1500p)
Xd0 nd0 d0 vb 0 drive
Xd1 nd1 d1 vb 0 drive
Xd2 nd2 d2 vb 0 drive
Xd3 nd3 d3 vb 0 drive
Xd4 nd4 d4 vb 0 drive
Xd5 nd5 d5 vb 0 drive
Xd6 nd6 d6 vb 0 drive
Xd7 nd7 d7 vb 0 drive

* flops into logic-sized loads
Xret d0 d1 d2 d3 d4 d5 d6 d7 clk q0 q1 q2 q3 q4 q5 q6 q7 vret 0 retime
Xl0 q0 l0 vb 0 drive
Xl1 q1 l1 vb 0 drive
Xl2 q2 l2 vb 0 drive
Xl3 q3 l3 vb 0 drive
Xl4 q4 l4 vb 0 drive
Xl5 q5 l5 vb 0 drive
Xl6 q6 l6 vb 0 drive
Xl7 q7 l7 vb 0 drive

.tran 1p {tck+4.3n}
.control
run
meas tran supply find v(vb) at=1p
let half = supply/2

* q after clk rise n must equal d midway between the launches of cycles n-1 and n
meas tran first when v(clk)=$&half rise=1
meas tran dedge when v(d0)=$&half cross=1
let lag = dedge - first
let errors = 0
let n = 2
while n <= 8
  meas tran edge when v(clk)=$&half rise=$&n
  let launched = edge - 250p + lag
  let held = edge + 250p
  let k = 0
  while k < 8
    meas tran sent find v(d$&k) at=$&launched
    meas tran got find v(q$&k) at=$&held
    if (sent > half) ne (got > half)
      let errors = errors + 1
    end
    let k = k + 1
  end
  let n = n + 1
end
echo retime.errors = $&errors

* clock-to-q of bit 0, which toggles every cycle
meas tran edge when v(clk)=$&half rise=4
meas tran change when v(q0)=$&half cross=1 td=$&edge
let delay = (change - edge)*1e12
echo retime.clk_to_q_ps = $&delay

* energy per cycle at 2 GHz
let stop = edge + 2n
meas tran iret avg i(vret) from=$&edge to=$&stop
let ecycle = -iret*supply/2e9*1e15
echo retime.energy_per_cycle_fj = $&ecycle
.endc
