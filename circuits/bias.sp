* bias
.subckt bias vbp vbn vdd vss

* constant-gm core
Np_ref vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins at about 1.8 uA/fin, the density of every tail on vbp
Np_deg vbn vbp degen vdd pmos_lvt l=40n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 4x the reference density, so I*R settles near n*Vt*ln(4)
Rdegen vdd degen {10k*rscale}
Nn_ref vbp vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: keeps the branch stack under 0.6 V at ss
Nn_diode vbn vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_ref, so both branches carry the same current

* start-up
Rstart vdd start {1000k*rscale}
Nn_sense start vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: holds start low from a vbn of 0.15 V up
Nn_kick vbp start vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ rvt and 1 fin: negligible leakage into vbp once running

* decoupling
Cdecouple vbp vdd {50f*cscale}

Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_degen degen vss {0.15f*wire_scale}
Cw_start start vss {0.15f*wire_scale}
.ends bias
