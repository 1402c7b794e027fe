* mux2
.subckt mux2 a b sel selb y vdd vss

* a branch, drives m while sel is high
Np1 ap a vdd vdd pmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: stacked, keeps the select-to-y delay near two inverters
Np2 m selb ap vdd pmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn2 m sel an vss nmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ same fins as the pull-up, so m rises and falls alike
Nn1 an a vss vss nmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the select device

* b branch, drives m while sel is low
Np3 bp b vdd vdd pmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the a branch
Np4 m sel bp vdd pmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the a branch
Nn4 m selb bn vss nmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the a branch
Nn3 bn b vss vss nmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the a branch

* output inverter
Np5 y m vdd vdd pmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: the last stage drives a pre-driver input plus wire
Nn5 y m vss vss nmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ equal to the pull-up, which keeps the duty cycle

* wire loads
Cw_ap ap vss {0.15f*wire_scale}
Cw_an an vss {0.15f*wire_scale}
Cw_bp bp vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}
Cw_m m vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
.ends mux2
