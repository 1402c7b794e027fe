* clock_buffer
.subckt clock_buffer in out vdd vss
Np out in vdd vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: spine stages are built from parallel copies
Nn out in vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ equal fins give equal edges on slvt
Cw_out out vss {0.15f*wire_scale}
.ends clock_buffer
