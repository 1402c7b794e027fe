* sampler
.subckt sampler inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss
* clock inversion
Nck_n clkb clk vss vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nck_p clkb clk vdd vdd pmos_lvt l=20n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_clkb clkb vss {2f*wire_scale}
* strongarm
Ntail_p tailp clkb vdd vdd pmos_lvt l=20n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)}
Ntail_n tailn clkb vdd vdd pmos_lvt l=20n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)}
Nin_p xp inp tailp vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)}
Nin_n xn inn tailn vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_tailp tailp vss {0.15f*wire_scale}
Cw_tailn tailn vss {0.15f*wire_scale}
Rs tailp tailn {1k*rscale}
Nx_pp rp rn xp vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nx_pn rn rp xn vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nx_np rp rn vss vss nmos_lvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)}
Nx_nn rn rp vss vss nmos_lvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)}
Nr_xp xp clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nr_xn xn clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nr_rp rp clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nr_rn rn clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_xp xp vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
* trim decode
Nsg_n t5b t5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsg_p t5b t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_t5b t5b vss {0.15f*wire_scale}
Nsp ap t5 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)}
Nsn an t5b vdd vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_ap ap vss {0.15f*wire_scale}
Cw_an an vss {0.15f*wire_scale}
Nib_n0 t0b t0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nib_p0 t0b t0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_t0b t0b vss {0.15f*wire_scale}
Nib_n1 t1b t1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nib_p1 t1b t1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_t1b t1b vss {0.15f*wire_scale}
Nib_n2 t2b t2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nib_p2 t2b t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_t2b t2b vss {0.15f*wire_scale}
Nib_n3 t3b t3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nib_p3 t3b t3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_t3b t3b vss {0.15f*wire_scale}
Nib_n4 t4b t4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nib_p4 t4b t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_t4b t4b vss {0.15f*wire_scale}
Ravg_p inp vcm {500k*rscale}
Ravg_n inn vcm {500k*rscale}
Cw_vcm vcm vss {0.15f*wire_scale}
Nrep vtn vss vdd vdd pmos_rvt l=400n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nrdn vtn vtn vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_vtn vtn vss {0.15f*wire_scale}
Nrmn vtr vtn vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref vtr vtr vdd vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_vtr vtr vss {0.15f*wire_scale}
Cdec vtr vdd {20f*cscale}
* trim units
Nw_p0 ep0 t0b ap vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_p0 xp vtr ep0 vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_ep0 ep0 vss {0.15f*wire_scale}
Nw_n0 en0 t0b an vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_n0 xn vtr en0 vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_en0 en0 vss {0.15f*wire_scale}
Nw_p1 ep1 t1b ap vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_p1 xp vtr ep1 vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_ep1 ep1 vss {0.15f*wire_scale}
Nw_n1 en1 t1b an vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_n1 xn vtr en1 vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_en1 en1 vss {0.15f*wire_scale}
Nw_p2 ep2 t2b ap vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_p2 xp vtr ep2 vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_ep2 ep2 vss {0.15f*wire_scale}
Nw_n2 en2 t2b an vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_n2 xn vtr en2 vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_en2 en2 vss {0.15f*wire_scale}
Nw_p3 ep3 t3b ap vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_p3 xp vtr ep3 vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_ep3 ep3 vss {0.15f*wire_scale}
Nw_n3 en3 t3b an vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_n3 xn vtr en3 vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_en3 en3 vss {0.15f*wire_scale}
Nw_p4 ep4 t4b ap vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_p4 xp vtr ep4 vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_ep4 ep4 vss {0.15f*wire_scale}
Nw_n4 en4 t4b an vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)}
Nu_n4 xn vtr en4 vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_en4 en4 vss {0.15f*wire_scale}
* sr latch
Nl_a1 qb rn vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nl_a2 qb q vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nl_a3 ma rn vdd vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nl_a4 qb q ma vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nl_b1 q rp vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nl_b2 q qb vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nl_b3 mb rp vdd vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Nl_b4 q qb mb vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_ma ma vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
.ends sampler
