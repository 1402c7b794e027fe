* deser4 testbench
* cells: dlatch divider2
.param vt_sigma=0
.param tck=300p tdata=15p
.include circuits/deser4.inc

* Shunt every node with 1 Gohm to ground. The FF operating point fails to converge without it,
* because stack nodes between two off devices are left with almost no conductance at 0 C.
.option rshunt=1e9

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sized per use: source impedance or load
Np out in vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)} $ same fins as the pull-down
.ends drive

* supplies, the clock drivers apart
Vdes vdes 0 {vdd}
Vclock vc 0 {vdd}
Vbench vb 0 {vdd}

* clk held low until tck, then 8 GHz through two inverters each
Vclk sclk 0 pulse(0 {vdd} {tck} 12p 12p 50.5p 125p)
Vclkb sclkb 0 pulse({vdd} 0 {tck} 12p 12p 50.5p 125p)
Xclka sclk nclk vc 0 drive fins=3
Xclkba sclkb nclkb vc 0 drive fins=3
Xclk nclk clk vc 0 drive fins=8
Xclkb nclkb clkb vc 0 drive fins=8
Cw_nclk nclk 0 {0.15f*wire_scale}
Cw_nclkb nclkb 0 {0.15f*wire_scale}
Cw_clk clk 0 {2f*wire_scale}
Cw_clkb clkb 0 {2f*wire_scale}

* reset released 100 ps before the first clk rise
Vrst nrst 0 pwl(0 0 {tck-100p} 0 {tck-88p} {vdd})
Xrst nrst rst vb 0 drive
Cw_rst rst 0 {0.15f*wire_scale}

* 8 Gb/s bits 10110010 11101000 01101101 00111001, inverted at the source,
* each changing 24 to 28 ps after its clk rise
Vd nd 0 pwl(0 {vdd} 20p {vdd} 32p 0 145p 0 157p {vdd} 270p {vdd} 282p 0 520p 0 532p {vdd}
+ 770p {vdd} 782p 0 895p 0 907p {vdd} 1020p {vdd} 1032p 0 1395p 0 1407p {vdd}
+ 1520p {vdd} 1532p 0 1645p 0 1657p {vdd} 2145p {vdd} 2157p 0 2395p 0 2407p {vdd}
+ 2520p {vdd} 2532p 0 2770p 0 2782p {vdd} 2895p {vdd} 2907p 0 3020p 0 3032p {vdd}
+ 3270p {vdd} 3282p 0 3645p 0 3657p {vdd} 3895p {vdd} 3907p 0) td={tck+tdata}
Xd nd d vb 0 drive
Cw_d d 0 {0.15f*wire_scale}

* deserialiser into retime-sized loads
Xdes d clk clkb rst q0 q1 q2 q3 vdes 0 deser4
Xl0 q0 l0 vb 0 drive
Xl1 q1 l1 vb 0 drive
Xl2 q2 l2 vb 0 drive
Xl3 q3 l3 vb 0 drive
Cw_l0 l0 0 {0.15f*wire_scale}
Cw_l1 l1 0 {0.15f*wire_scale}
Cw_l2 l2 0 {0.15f*wire_scale}
Cw_l3 l3 0 {0.15f*wire_scale}

.tran 1p {tck+4.6n}
.control
run
meas tran supply find v(vb) at=1p
let half = supply/2
meas tran first when v(clk)=$&half rise=1

* word p holds the bits launched on clk rises 4p-3 to 4p; check words 1 to 7 at the ck2 rise mid-word
compose bits values 1 0 1 1  0 0 1 0  1 1 1 0  1 0 0 0  0 1 1 0  1 1 0 1  0 0 1 1  1 0 0 1
let errors = 0
let p = 1
while p <= 7
  let edge = p + 2
  meas tran at when v(xdes.ck2)=$&half rise=$&edge
  let k = 0
  while k < 4
    let index = 4*p - 3 + k
    meas tran level find v(q$&k) at=$&at
    if (level > half) ne bits[index]
      let errors = errors + 1
    end
    let k = k + 1
  end
  let p = p + 1
end
echo deser4.errors = $&errors

* q change after clk rise 4p, seen on q2 between words 1 and 2
let start = first + 8*125p
meas tran change when v(q2)=$&half cross=1 td=$&start
let qlag = (change - start)*1e12
echo deser4.q_lag_ps = $&qlag

* energy per bit at 8 Gb/s over eight words
let t0 = first + 500p
let t1 = t0 + 4000p
meas tran ides avg i(vdes) from=$&t0 to=$&t1
meas tran iclk avg i(vclock) from=$&t0 to=$&t1
let ebit = -ides*supply/8e9*1e15
let eclk = -iclk*supply/8e9*1e15
echo deser4.energy_per_bit_fj = $&ebit
echo deser4.clock_energy_per_bit_fj = $&eclk
.endc
