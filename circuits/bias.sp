* bias
.subckt bias vbp vbn vdd vss

* constant-gm core
Np_ref pgate pgate vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins at about 2 uA/fin, the density of every tail on vbp
Np_deg vbn pgate degen vdd pmos_lvt l=40n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: the 4:1 density step across Rdegen sets the current
Rdegen vdd degen {10k*rscale} $ 10 kohm: about 8 uA in each branch
Nn_ref pgate vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: keeps the branch stack under 0.6 V at ss
Nn_diode vbn vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_ref, so both branches carry the same current

* vbp driver
* The tails and the decoupling hang on this scaled copy of the reference branch, not on the core.
* The core then starts on a few femtofarads, and vbp slews on eight times the branch current.
Nn_out vbp vbn vss vss nmos_slvt l=20n nfin=32 delvtrand={vt_sigma*agauss(0,1,1)} $ 8x Nn_ref: about 70 uA pulls the tail gates and the decoupling down to vbp in about 0.5 ns
Np_out vbp vbp vdd vdd pmos_lvt l=40n nfin=32 delvtrand={vt_sigma*agauss(0,1,1)} $ 8x Np_ref at the same density and drain voltage, so vbp equals the core's own gate voltage

* start-up
Rstart vdd start {1000k*rscale} $ 1 Mohm: under 1 uA once Nn_sense holds start low
Ckick vdd start {1f*cscale} $ 1 fF against about 0.4 fF on start: fires the kick within a fast supply edge, before Rstart can charge the node
Nn_sense start vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: holds start low from a vbn of 0.15 V up
Nn_kick pgate start vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ rvt and 1 fin: 20 uA or more into a stopped core, under 0.2 nA once running

* decoupling
Cdecouple vbp vdd {50f*cscale} $ 50 fF to vdd: vbp follows the supply and holds against tail kickback

Cw_vbp vbp vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_degen degen vss {0.15f*wire_scale}
Cw_start start vss {0.15f*wire_scale}
.ends bias
