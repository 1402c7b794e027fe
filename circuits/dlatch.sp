* dlatch
.subckt dlatch d clk clkb q qb vdd vss

* clocked input inverter, drives x while clk is high
Np1 xp d vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked, settles x well inside 62.5 ps at ss
Np2 x clkb xp vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn2 x clk xn vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn1 xn d vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack

* storage inverter
Np3 q x vdd vdd pmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: drives the next stage plus wire
Nn3 q x vss vss nmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up

* keeper, closes the loop while clk is low
Np4 kp q vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np5 x clk kp vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn5 x clkb kn vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn4 kn q vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* complement output
Np6 qb q vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives one input plus wire
Nn6 qb q vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up

* wire loads
Cw_xp xp vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_kp kp vss {0.15f*wire_scale}
Cw_kn kn vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
.ends dlatch
