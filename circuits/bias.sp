* bias
.subckt bias vbp vbn vdd vss

* constant-gm core for vbn
Np_ref pgate pgate vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins at about 2 uA/fin
Np_deg vbn pgate degen vdd pmos_lvt l=40n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: the 4:1 density step across Rdegen sets the current
Rdegen vdd degen {10k*rscale} $ 10 kohm: about 8 uA in each branch
Nn_ref pgate vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: keeps the branch stack under 0.6 V at ss
Nn_diode vbn vbn vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_ref, so both branches carry the same current

* vbp reference
* vbp is its own resistor-fed diode, not a copy of the core. Through two mirrors the core's
* current moved the preamplifier tail over 7:1 with 11 mV of threshold mismatch, while here a
* threshold shift only moves the current by its share of the 0.36 V across Rreference.
* Np_out is drawn as 8 lines of 4 fins, each with its own threshold draw, like the tail lines,
* so the mirror matches as its whole width would.
Rreference vbp vss {5.4k*rscale} $ 5.4 kohm: about 67 uA at tt, 55 at ss and 89 at ff
Np_out0 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins a line at about 2 uA/fin, the density of the tail lines
Np_out1 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_out2 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_out3 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_out4 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_out5 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_out6 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_out7 vbp vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line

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
