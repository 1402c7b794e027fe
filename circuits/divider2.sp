* divider2
.subckt divider2 clk clkb rst q qb vdd vss

* reset complement
Np1 rstb rst vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static
Nn1 rstb rst vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static

* master, follows sy while clk is low
Np2 mp sy vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked, has the whole low phase to settle
Np3 mx clk mp vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn3 mx clkb mn vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn2 mn sy vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np4 mxb mx vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives one slave input stage
Nn4 mxb mx vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up

* master keeper, while clk is high
Np5 mkp mxb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np6 mx clkb mkp vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn6 mx clk mkn vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn5 mkn mxb vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* master reset, pulls mx low while clk is high
Nn7 mx clk mr vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: overrides the 1-fin keeper
Nn8 mr rst vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: overrides the 1-fin keeper

* slave, sx and sy follow the master while clk is high
Np9 xp mx vdd vdd pmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: stacked, drives the 6-fin output inverter
Np10 sx clkb xp vdd pmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn10 sx clk xn vss nmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn9 xn mx vss vss nmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np11 yp mxb vdd vdd pmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the sx stage, so q and qb switch together
Np12 sy clkb yp vdd pmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the sx stage
Nn12 sy clk yn vss nmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the sx stage
Nn11 yn mxb vss vss nmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirrors the sx stage

* slave keeper, cross-coupled while clk is low
Np13 kxp sy vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np14 sx clk kxp vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn14 sx clkb kxn vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn13 kxn sy vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np15 kyp sx vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np16 sy clk kyp vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn16 sy clkb kyn vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn15 kyn sx vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* slave reset, sx high and sy low, so q is low
Np17 sx rstb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: overrides the 1-fin keeper
Nn17 sy rst vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: overrides the 1-fin keeper

* output inverters
Np18 q sx vdd vdd pmos_rvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins: drives a clock net of about ten latches
Nn18 q sx vss vss nmos_rvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np19 qb sy vdd vdd pmos_rvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ same load as q
Nn19 qb sy vss vss nmos_rvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up

* wire loads
Cw_rstb rstb vss {0.15f*wire_scale}
Cw_mp mp vss {0.15f*wire_scale}
Cw_mn mn vss {0.15f*wire_scale}
Cw_mx mx vss {0.15f*wire_scale}
Cw_mxb mxb vss {0.15f*wire_scale}
Cw_mkp mkp vss {0.15f*wire_scale}
Cw_mkn mkn vss {0.15f*wire_scale}
Cw_mr mr vss {0.15f*wire_scale}
Cw_xp xp vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_yp yp vss {0.15f*wire_scale}
Cw_yn yn vss {0.15f*wire_scale}
Cw_sx sx vss {0.15f*wire_scale}
Cw_sy sy vss {0.15f*wire_scale}
Cw_kxp kxp vss {0.15f*wire_scale}
Cw_kxn kxn vss {0.15f*wire_scale}
Cw_kyp kyp vss {0.15f*wire_scale}
Cw_kyn kyn vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
.ends divider2
