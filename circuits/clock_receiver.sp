* clock_receiver
.subckt clock_receiver pad vref vbp out outb vdd vss

* input pair
* The reference device is two fins narrower, so the receiver trips a few millivolts above vref.
* That offsets the high phase stretch of about 5 ps that the pseudo-differential stages add.
* Every matched device of the first two stages is drawn as units, each with its own threshold
* draw, so its offset averages down as a drawn pair's does. The totals are unchanged. The input
* pair's units have 2 fins, because 1-fin units there stop the bias bench's start-up from zero.
Ntail tail vbp vdd vdd pmos_lvt l=40n nfin=56 delvtrand={vt_sigma*agauss(0,1,1)} $ 56 fins at the bias density, about 115 uA at tt
Npad_1 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 18 fins in all: low overdrive, steers most of the tail on 95 mV
Npad_2 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Npad_3 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Npad_4 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Npad_5 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Npad_6 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Npad_7 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Npad_8 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Npad_9 first_pad pad tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref_1 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins in all: sets the built-in offset
Nref_2 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref_3 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref_4 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref_5 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref_6 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref_7 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nref_8 first_ref vref tail vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}

* first-stage loads, diode with cross-coupled pair
Nload_pad_1 first_pad first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins in all: sets the common mode near 0.3 V
Nload_pad_2 first_pad first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_pad_3 first_pad first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_pad_4 first_pad first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_pad_5 first_pad first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_pad_6 first_pad first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_ref_1 first_ref first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Nload_ref_2 first_ref first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_ref_3 first_ref first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_ref_4 first_ref first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_ref_5 first_ref first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nload_ref_6 first_ref first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ncross_pad_1 first_pad first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins in all, 4 of the load's 6: raises the gain, no hysteresis
Ncross_pad_2 first_pad first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ncross_pad_3 first_pad first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ncross_pad_4 first_pad first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ncross_ref_1 first_ref first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Ncross_ref_2 first_ref first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ncross_ref_3 first_ref first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ncross_ref_4 first_ref first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}

* second stage, mirrors into PMOS loads
Nmirror_t_1 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 12 fins in all: twice the load current, centres the swing
Nmirror_t_2 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_3 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_4 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_5 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_6 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_7 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_8 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_9 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_10 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_11 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_t_12 second_t first_pad vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_1 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Nmirror_c_2 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_3 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_4 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_5 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_6 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_7 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_8 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_9 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_10 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_11 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_c_12 second_c first_ref vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_t_1 second_t second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins in all: diode load
Npull_t_2 second_t second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_t_3 second_t second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_t_4 second_t second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_t_5 second_t second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_t_6 second_t second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_c_1 second_c second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Npull_c_2 second_c second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_c_3 second_c second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_c_4 second_c second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_c_5 second_c second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Npull_c_6 second_c second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nlatch_t_1 second_t second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins in all, 4 of the load's 6: gain without hysteresis
Nlatch_t_2 second_t second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nlatch_t_3 second_t second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nlatch_t_4 second_t second_c vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nlatch_c_1 second_c second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Nlatch_c_2 second_c second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nlatch_c_3 second_c second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nlatch_c_4 second_c second_t vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}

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
