* serializer8 testbench
* cells: dlatch mux2 divider2
.param vt_sigma=0
.param tck=300p tw=500p
.include circuits/serializer8.inc

* Shunt every node with 1 Gohm to ground. The FF operating point fails to converge without it,
* because stack nodes between two off devices are left with almost no conductance at 0 C.
.option rshunt=1e9

.subckt drive in out vdd vss fins=2
Nn out in vss vss nmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sized per use: source impedance or load
Np out in vdd vdd pmos_rvt l=20n nfin={fins} delvtrand={vt_sigma*agauss(0,1,1)} $ same fins as the pull-down
.ends drive

* supplies, one for each serializer and one for ck8, so that energy is seen apart
Vser vser 0 {vdd}
Vfwd vfwd 0 {vdd}
Vclock vc 0 {vdd}
Vbench vb 0 {vdd}

* ck8 held low until tck, then 8 GHz through two inverters each
Vck8 sck8 0 pulse(0 {vdd} {tck} 12p 12p 50.5p 125p)
Vck8b sck8b 0 pulse({vdd} 0 {tck} 12p 12p 50.5p 125p)
Xck8a sck8 nck8 vc 0 drive fins=3
Xck8ba sck8b nck8b vc 0 drive fins=3
Xck8 nck8 ck8 vc 0 drive fins=8
Xck8b nck8b ck8b vc 0 drive fins=8
Cw_nck8 nck8 0 {0.15f*wire_scale}
Cw_nck8b nck8b 0 {0.15f*wire_scale}
Cw_ck8 ck8 0 {2f*wire_scale}
Cw_ck8b ck8b 0 {2f*wire_scale}

* reset released 100 ps before the first ck8 rise
Vrst nrst 0 pwl(0 0 {tck-100p} 0 {tck-88p} {vdd})
Xrst nrst rst vb 0 drive
Cw_rst rst 0 {0.15f*wire_scale}

* four words, inverted at the source, each changing 25 ps after the ck8 rise that starts a ck2 cycle
.param t1={tck+tw+25p} t2={tck+2*tw+25p} t3={tck+3*tw+25p}
Vd0 nd0 0 pwl(0 0 {t1} 0 {t1+12p} {vdd} {t2} {vdd} {t2+12p} 0 {t3} 0 {t3+12p} {vdd})
Vd1 nd1 0 pwl(0 {vdd} {t1} {vdd} {t1+12p} 0 {t2} 0 {t2+12p} 0 {t3} 0 {t3+12p} {vdd})
Vd2 nd2 0 pwl(0 0 {t1} 0 {t1+12p} {vdd} {t2} {vdd} {t2+12p} 0 {t3} 0 {t3+12p} {vdd})
Vd3 nd3 0 pwl(0 0 {t1} 0 {t1+12p} {vdd} {t2} {vdd} {t2+12p} {vdd} {t3} {vdd} {t3+12p} 0)
Vd4 nd4 0 pwl(0 {vdd} {t1} {vdd} {t1+12p} 0 {t2} 0 {t2+12p} {vdd} {t3} {vdd} {t3+12p} 0)
Vd5 nd5 0 pwl(0 {vdd} {t1} {vdd} {t1+12p} 0 {t2} 0 {t2+12p} {vdd} {t3} {vdd} {t3+12p} 0)
Vd6 nd6 0 pwl(0 0 {t1} 0 {t1+12p} {vdd} {t2} {vdd} {t2+12p} 0 {t3} 0 {t3+12p} {vdd})
Vd7 nd7 0 pwl(0 {vdd} {t1} {vdd} {t1+12p} 0 {t2} 0 {t2+12p} 0 {t3} 0 {t3+12p} {vdd})
Xd0 nd0 d0 vb 0 drive
Xd1 nd1 d1 vb 0 drive
Xd2 nd2 d2 vb 0 drive
Xd3 nd3 d3 vb 0 drive
Xd4 nd4 d4 vb 0 drive
Xd5 nd5 d5 vb 0 drive
Xd6 nd6 d6 vb 0 drive
Xd7 nd7 d7 vb 0 drive

* data serializer and the forwarded-clock serializer, each into a pre-driver load
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst y yb ck2 vser 0 serializer8
Xfwd vfwd 0 vfwd 0 vfwd 0 vfwd 0 ck8 ck8b rst yc ycb ck2c vfwd 0 serializer8
Cpre_y y 0 1f
Cpre_yb yb 0 1f
Cpre_yc yc 0 1f
Cpre_ycb ycb 0 1f

.tran 1p {tck+6*tw}
.control
run
meas tran supply find v(vb) at=1p
let half = supply/2
meas tran first when v(ck8)=$&half rise=1
meas tran ck2rise when v(ck2)=$&half rise=1
let lag = (ck2rise - first)*1e12
echo serializer8.ck2_lag_ps = $&lag

* compare 32 bits at mid-UI, 45 ps after the ck8 edge that selects them
* bit d0 of the first word leaves on the ck8 fall 5.5 periods after the first rise
compose bits values 1 0 1 1 0 0 1 0  0 1 0 0 1 1 0 1  1 1 1 0 0 0 1 1  0 0 0 1 1 1 0 0
let errors = 0
let k = 0
while k < 32
  let at = first + 687.5p + 62.5p*k + 45p
  meas tran level find v(y) at=$&at
  if (level > half) ne bits[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo serializer8.errors = $&errors

* duty-cycle error over 8 periods, high time less half the period
* ngspice reads $node_ps as one variable name, so the unit comes from a second variable.
let start = first + 1000p
set unit = _ps
foreach node ck8 yc
  meas tran edge when v($node)=$&half rise=1 td=$&start
  let from = edge - 1p
  let high = 0
  let n = 1
  while n <= 8
    meas tran up when v($node)=$&half rise=$&n td=$&from
    meas tran down when v($node)=$&half fall=$&n td=$&from
    let high = high + down - up
    let n = n + 1
  end
  meas tran last when v($node)=$&half rise=9 td=$&from
  let dce = (high - (last - edge)/2)/8*1e12
  echo serializer8.dce_$node$unit = $&dce
end

* energy per bit over 32 bits at 16 Gb/s, ck8 drivers shared by both serializers
let t0 = first + 687.5p
let t1 = t0 + 2000p
meas tran iser avg i(vser) from=$&t0 to=$&t1
meas tran ifwd avg i(vfwd) from=$&t0 to=$&t1
meas tran ick8 avg i(vclock) from=$&t0 to=$&t1
let ebit = -iser*supply/16e9*1e15
let efwd = -ifwd*supply/16e9*1e15
let eck8 = -ick8*supply/16e9/2*1e15
echo serializer8.energy_per_bit_fj = $&ebit
echo serializer8.forwarded_energy_per_bit_fj = $&efwd
echo serializer8.ck8_energy_per_bit_fj = $&eck8
.endc
