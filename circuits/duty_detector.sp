* duty_detector
.subckt duty_detector spine duty vdd vss

* spine average, two poles
Rfirst_p spine pole_p {100k*rscale} $ 100 kohm: under 4 uA from the spine
Cfirst_p pole_p vss {40f*cscale} $ 4 ns: leaves about 5 mV of ripple for the second pole
Rsecond_p pole_p average_p {100k*rscale}
Csecond_p average_p vss {10f*cscale} $ 1 ns: takes the ripple below 0.1 mV

* half the supply through the same network, so a supply step reaches both sides alike
Rupper_n vdd pole_n {200k*rscale} $ with its pair, 100 kohm from half the supply
Rlower_n pole_n vss {200k*rscale}
Cfirst_n pole_n vss {40f*cscale} $ matches the spine side
Rsecond_n pole_n average_n {100k*rscale} $ matches the spine side
Csecond_n average_n vss {10f*cscale} $ matches the spine side

* first stage, resistor loads
* The pairs are drawn as 1-fin units, each with its own threshold draw, so their offset averages
* down as a drawn pair's does. Only the first stage's pair matters much: the stages behind it are
* divided by its gain of 6 to 11. The loads and tails are resistors, which carry no threshold.
Rtail_first tail_first vss {18k*rscale} $ about 8 uA: the pair runs near weak inversion, gm/I near 25 /V
Rload_first_m first_m vdd {80k*rscale} $ drops about 0.3 V, so the next pair sits near half the supply
Rload_first_p first_p vdd {80k*rscale} $ matches its pair
Ninput_p_1 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 48 units: 2.2 mV of offset sigma, about 0.4 ps
Ninput_p_2 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_3 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_4 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_5 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_6 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_7 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_8 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_9 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_10 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_11 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_12 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_13 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_14 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_15 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_16 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_17 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_18 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_19 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_20 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_21 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_22 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_23 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_24 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_25 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_26 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_27 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_28 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_29 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_30 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_31 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_32 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_33 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_34 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_35 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_36 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_37 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_38 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_39 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_40 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_41 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_42 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_43 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_44 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_45 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_46 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_47 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_p_48 first_m average_p tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_1 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Ninput_n_2 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_3 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_4 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_5 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_6 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_7 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_8 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_9 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_10 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_11 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_12 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_13 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_14 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_15 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_16 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_17 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_18 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_19 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_20 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_21 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_22 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_23 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_24 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_25 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_26 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_27 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_28 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_29 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_30 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_31 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_32 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_33 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_34 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_35 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_36 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_37 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_38 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_39 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_40 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_41 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_42 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_43 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_44 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_45 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_46 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_47 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Ninput_n_48 first_p average_n tail_first vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}

* second stage, resistor loads
Rtail_second tail_second vss {36k*rscale} $ half the first stage's current
Rload_second_m second_m vdd {160k*rscale} $ the same 0.3 V drop at half the current
Rload_second_p second_p vdd {160k*rscale} $ matches its pair
Nsecond_p_1 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 units: under 1 mV referred to the input
Nsecond_p_2 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_p_3 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_p_4 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_p_5 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_p_6 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_p_7 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_p_8 second_m first_p tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_m_1 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches its pair
Nsecond_m_2 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_m_3 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_m_4 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_m_5 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_m_6 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_m_7 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nsecond_m_8 second_p first_m tail_second vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}

* third stage, mirror load
Rtail_third tail_third vss {36k*rscale} $ swings rail to rail behind a gain of 30 to 100, so its offset is negligible
Nthird_p_1 mirror second_p tail_third vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 units each, as are the mirror's
Nthird_p_2 mirror second_p tail_third vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nthird_m_1 third second_m tail_third vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nthird_m_2 third second_m tail_third vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_d_1 mirror mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_d_2 mirror mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_o_1 third mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Nmirror_o_2 third mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}

* output inverters
Np_buffer buffer third vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: the logic reads a level
Nn_buffer buffer third vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)}
Np_out duty buffer vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Nn_out duty buffer vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)}
Cw_first_m first_m vss {0.15f*wire_scale}
Cw_first_p first_p vss {0.15f*wire_scale}
Cw_second_m second_m vss {0.15f*wire_scale}
Cw_second_p second_p vss {0.15f*wire_scale}
Cw_mirror mirror vss {0.15f*wire_scale}
Cw_third third vss {0.15f*wire_scale}
Cw_buffer buffer vss {0.15f*wire_scale}
Cw_duty duty vss {0.15f*wire_scale}
.ends duty_detector
