* clock_receiver
.subckt clock_receiver pad vref vbp out outb vdd vss

* input pair
* The reference device is two fins narrower, so the receiver trips a few millivolts above vref.
* That offsets the high phase stretch of about 5 ps that the pseudo-differential stages add.
Ntail tail vbp vdd vdd pmos_lvt l=40n nfin=56 delvtrand={vt_sigma*agauss(0,1,1)} $ 56 fins at the bias density, about 115 uA at tt
Npad first_pad pad tail vdd pmos_slvt l=20n nfin=18 delvtrand={vt_sigma*agauss(0,1,1)} $ 18 fins: low overdrive, steers most of the tail on 95 mV
Nref first_ref vref tail vdd pmos_slvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: sets the built-in offset

* first-stage loads, diode with cross-coupled pair
Nload_pad first_pad first_pad vss vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins: sets the common mode near 0.3 V
Nload_ref first_ref first_ref vss vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Ncross_pad first_pad first_ref vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 of 6 fins: raises the gain, no hysteresis
Ncross_ref first_ref first_pad vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair

* second stage, mirrors into PMOS loads
Nmirror_t second_t first_pad vss vss nmos_slvt l=20n nfin=12 delvtrand={vt_sigma*agauss(0,1,1)} $ 12 fins: twice the load current, centres the swing
Nmirror_c second_c first_ref vss vss nmos_slvt l=20n nfin=12 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Npull_t second_t second_t vdd vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins: diode load
Npull_c second_c second_c vdd vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Nlatch_t second_t second_c vdd vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 of 6 fins: gain without hysteresis
Nlatch_c second_c second_t vdd vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair

* self-biased converter to the complement level
Nctail_p ptail_c bias_c vdd vdd pmos_slvt l=20n nfin=12 delvtrand={vt_sigma*agauss(0,1,1)} $ 12 fins: twice the input devices
Nctail_n ntail_c bias_c vss vss nmos_slvt l=20n nfin=12 delvtrand={vt_sigma*agauss(0,1,1)} $ same as the PMOS tail
Ncbias_p bias_c second_c ptail_c vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins: sets the converter speed
Ncbias_n bias_c second_c ntail_c vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ same as the PMOS
Ncout_p level_c second_t ptail_c vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the bias branch
Ncout_n level_c second_t ntail_c vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the bias branch

* self-biased converter to the true level
Nttail_p ptail_t bias_t vdd vdd pmos_slvt l=20n nfin=12 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the complement converter
Nttail_n ntail_t bias_t vss vss nmos_slvt l=20n nfin=12 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the complement converter
Ntbias_p bias_t second_t ptail_t vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the complement converter
Ntbias_n bias_t second_t ntail_t vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the complement converter
Ntout_p level_t second_c ptail_t vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the complement converter
Ntout_n level_t second_c ntail_t vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the complement converter

* keep the two levels complementary
Nhold_tp level_t level_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: only pulls the levels into step
Nhold_tn level_t level_c vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum
Nhold_cp level_c level_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum
Nhold_cn level_c level_t vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum

* output drivers
Nout_p out level_c vdd vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins: first spine stage plus 2 fF
Nout_n out level_c vss vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ equal fins give equal edges on slvt
Noutb_p outb level_t vdd vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ matches out
Noutb_n outb level_t vss vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ matches out

* wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_first_pad first_pad vss {0.15f*wire_scale}
Cw_first_ref first_ref vss {0.15f*wire_scale}
Cw_second_t second_t vss {0.15f*wire_scale}
Cw_second_c second_c vss {0.15f*wire_scale}
Cw_bias_c bias_c vss {0.15f*wire_scale}
Cw_ptail_c ptail_c vss {0.15f*wire_scale}
Cw_ntail_c ntail_c vss {0.15f*wire_scale}
Cw_bias_t bias_t vss {0.15f*wire_scale}
Cw_ptail_t ptail_t vss {0.15f*wire_scale}
Cw_ntail_t ntail_t vss {0.15f*wire_scale}
Cw_level_c level_c vss {0.15f*wire_scale}
Cw_level_t level_t vss {0.15f*wire_scale}
Cw_out out vss {2f*wire_scale}
Cw_outb outb vss {2f*wire_scale}
.ends clock_receiver
