* sampler
.subckt sampler inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock inversion
Nck_n clkb clk vss vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: drives both tails and the reset devices plus 2 fF of wire
Nck_p clkb clk vdd vdd pmos_lvt l=20n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ 5 fins: balances the 4-fin pull-down's rise and fall
Cw_clkb clkb vss {2f*wire_scale}

* strongarm
Ntail_p tailp clkb vdd vdd pmos_lvt l=20n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt, 5 fins: full tail current within a few ps of the clock edge
Ntail_n tailn clkb vdd vdd pmos_lvt l=20n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Ntail_p
Nin_p xp inp tailp vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt, 8 fins: inputs sit near 0.25 V, gm sets the input-referred offset
Nin_n xn inn tailn vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nin_p
Cw_tailp tailp vss {0.15f*wire_scale}
Cw_tailn tailn vss {0.15f*wire_scale}
Rs tailp tailn {1k*rscale} $ 1 kohm between the tails: degenerates the pair for a linear trim
Nx_pp rp rn xp vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: regeneration starts while the x nodes are still low
Nx_pn rn rp xn vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nx_pp
Nx_np rp rn vss vss nmos_lvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: pulls the losing side back in time for an 8 GHz decision
Nx_nn rn rp vss vss nmos_lvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nx_np
Nr_xp xp clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: resets x during the 62.5 ps low phase
Nr_xn xn clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nr_xp
Nr_rp rp clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: light load on the latch nodes
Nr_rn rn clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nr_rp
Cw_xp xp vss {0.15f*wire_scale}
Cw_xn xn vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}

* trim decode
Nsg_n t5b t5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static sign bit
Nsg_p t5b t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static sign bit
Cw_t5b t5b vss {0.15f*wire_scale}
Nsp ap t5 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: feeds the largest trim unit with little drop
Nsn an t5b vdd vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nsp
Cw_ap ap vss {0.15f*wire_scale}
Cw_an an vss {0.15f*wire_scale}
Nib_n0 t0b t0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Nib_p0 t0b t0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Cw_t0b t0b vss {0.15f*wire_scale}
Nib_n1 t1b t1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Nib_p1 t1b t1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Cw_t1b t1b vss {0.15f*wire_scale}
Nib_n2 t2b t2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Nib_p2 t2b t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Cw_t2b t2b vss {0.15f*wire_scale}
Nib_n3 t3b t3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Nib_p3 t3b t3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Cw_t3b t3b vss {0.15f*wire_scale}
Nib_n4 t4b t4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Nib_p4 t4b t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: static trim bit
Cw_t4b t4b vss {0.15f*wire_scale}
Ravg_p inp vcm {500k*rscale} $ 500 kohm: senses the input common mode
Ravg_n inn vcm {500k*rscale} $ matches Ravg_p
Cw_vcm vcm vss {0.15f*wire_scale}
Nrep vtn vss vdd vdd pmos_rvt l=400n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 400n, 1 fin: weak pull-up that sets the reference current
Nrdn vtn vtn vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: diode of the trim reference
Cw_vtn vtn vss {0.15f*wire_scale}
Nrmn vtr vtn vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: mirrors the diode current into the PMOS reference
Nref vtr vtr vdd vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: PMOS diode whose gate biases every trim unit
Cw_vtr vtr vss {0.15f*wire_scale}
Cdec vtr vdd {20f*cscale} $ 20 fF: holds the trim bias steady through each decision

* trim units
Nw_p0 ep0 t0b ap vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: switch of the 1-LSB unit
Nu_p0 xp vtr ep0 vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: 1 LSB of trim current into xp
Cw_ep0 ep0 vss {0.15f*wire_scale}
Nw_n0 en0 t0b an vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nw_p0
Nu_n0 xn vtr en0 vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nu_p0, into xn
Cw_en0 en0 vss {0.15f*wire_scale}
Nw_p1 ep1 t1b ap vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: switch sized with its unit
Nu_p1 xp vtr ep1 vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: 2 LSB of trim current into xp
Cw_ep1 ep1 vss {0.15f*wire_scale}
Nw_n1 en1 t1b an vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nw_p1
Nu_n1 xn vtr en1 vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nu_p1, into xn
Cw_en1 en1 vss {0.15f*wire_scale}
Nw_p2 ep2 t2b ap vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: switch sized with its unit
Nu_p2 xp vtr ep2 vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: 4 LSB of trim current into xp
Cw_ep2 ep2 vss {0.15f*wire_scale}
Nw_n2 en2 t2b an vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nw_p2
Nu_n2 xn vtr en2 vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nu_p2, into xn
Cw_en2 en2 vss {0.15f*wire_scale}
Nw_p3 ep3 t3b ap vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: switch sized with its unit
Nu_p3 xp vtr ep3 vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: 8 LSB of trim current into xp
Cw_ep3 ep3 vss {0.15f*wire_scale}
Nw_n3 en3 t3b an vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nw_p3
Nu_n3 xn vtr en3 vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nu_p3, into xn
Cw_en3 en3 vss {0.15f*wire_scale}
Nw_p4 ep4 t4b ap vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: switch sized with its unit
Nu_p4 xp vtr ep4 vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: 16 LSB of trim current into xp
Cw_ep4 ep4 vss {0.15f*wire_scale}
Nw_n4 en4 t4b an vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nw_p4
Nu_n4 xn vtr en4 vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nu_p4, into xn
Cw_en4 en4 vss {0.15f*wire_scale}

* sr latch
Nl_a1 qb rn vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: sets qb low as soon as the latch decides
Nl_a2 qb q vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: holds the state between decisions
Nl_a3 ma rn vdd vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two PMOS in series pull up
Nl_a4 qb q ma vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two PMOS in series pull up
Nl_b1 q rp vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: sets q low as soon as the latch decides
Nl_b2 q qb vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: holds the state between decisions
Nl_b3 mb rp vdd vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two PMOS in series pull up
Nl_b4 q qb mb vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two PMOS in series pull up
Cw_ma ma vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
.ends sampler
