* vref_dac
.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vdd vss

* code complements
Nn_inv0 c0b c0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv0 c0b c0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv1 c1b c1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv1 c1b c1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv2 c2b c2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv2 c2b c2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv3 c3b c3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv3 c3b c3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv4 c4b c4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv4 c4b c4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv5 c5b c5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv5 c5b c5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static

* resistor string, 4 mV per tap at 10 uA
Rtop vdd tap63 {44.8k*rscale}
Rstep63 tap63 tap62 {400*rscale}
Rstep62 tap62 tap61 {400*rscale}
Rstep61 tap61 tap60 {400*rscale}
Rstep60 tap60 tap59 {400*rscale}
Rstep59 tap59 tap58 {400*rscale}
Rstep58 tap58 tap57 {400*rscale}
Rstep57 tap57 tap56 {400*rscale}
Rstep56 tap56 tap55 {400*rscale}
Rstep55 tap55 tap54 {400*rscale}
Rstep54 tap54 tap53 {400*rscale}
Rstep53 tap53 tap52 {400*rscale}
Rstep52 tap52 tap51 {400*rscale}
Rstep51 tap51 tap50 {400*rscale}
Rstep50 tap50 tap49 {400*rscale}
Rstep49 tap49 tap48 {400*rscale}
Rstep48 tap48 tap47 {400*rscale}
Rstep47 tap47 tap46 {400*rscale}
Rstep46 tap46 tap45 {400*rscale}
Rstep45 tap45 tap44 {400*rscale}
Rstep44 tap44 tap43 {400*rscale}
Rstep43 tap43 tap42 {400*rscale}
Rstep42 tap42 tap41 {400*rscale}
Rstep41 tap41 tap40 {400*rscale}
Rstep40 tap40 tap39 {400*rscale}
Rstep39 tap39 tap38 {400*rscale}
Rstep38 tap38 tap37 {400*rscale}
Rstep37 tap37 tap36 {400*rscale}
Rstep36 tap36 tap35 {400*rscale}
Rstep35 tap35 tap34 {400*rscale}
Rstep34 tap34 tap33 {400*rscale}
Rstep33 tap33 tap32 {400*rscale}
Rstep32 tap32 tap31 {400*rscale}
Rstep31 tap31 tap30 {400*rscale}
Rstep30 tap30 tap29 {400*rscale}
Rstep29 tap29 tap28 {400*rscale}
Rstep28 tap28 tap27 {400*rscale}
Rstep27 tap27 tap26 {400*rscale}
Rstep26 tap26 tap25 {400*rscale}
Rstep25 tap25 tap24 {400*rscale}
Rstep24 tap24 tap23 {400*rscale}
Rstep23 tap23 tap22 {400*rscale}
Rstep22 tap22 tap21 {400*rscale}
Rstep21 tap21 tap20 {400*rscale}
Rstep20 tap20 tap19 {400*rscale}
Rstep19 tap19 tap18 {400*rscale}
Rstep18 tap18 tap17 {400*rscale}
Rstep17 tap17 tap16 {400*rscale}
Rstep16 tap16 tap15 {400*rscale}
Rstep15 tap15 tap14 {400*rscale}
Rstep14 tap14 tap13 {400*rscale}
Rstep13 tap13 tap12 {400*rscale}
Rstep12 tap12 tap11 {400*rscale}
Rstep11 tap11 tap10 {400*rscale}
Rstep10 tap10 tap9 {400*rscale}
Rstep9 tap9 tap8 {400*rscale}
Rstep8 tap8 tap7 {400*rscale}
Rstep7 tap7 tap6 {400*rscale}
Rstep6 tap6 tap5 {400*rscale}
Rstep5 tap5 tap4 {400*rscale}
Rstep4 tap4 tap3 {400*rscale}
Rstep3 tap3 tap2 {400*rscale}
Rstep2 tap2 tap1 {400*rscale}
Rstep1 tap1 vss {400*rscale}

* tree level 1, selected by c0
Nn_s1_0a vss c0b mux1_0 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_0b tap1 c0 mux1_0 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_1a tap2 c0b mux1_1 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_1b tap3 c0 mux1_1 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_2a tap4 c0b mux1_2 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_2b tap5 c0 mux1_2 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_3a tap6 c0b mux1_3 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_3b tap7 c0 mux1_3 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_4a tap8 c0b mux1_4 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_4b tap9 c0 mux1_4 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_5a tap10 c0b mux1_5 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_5b tap11 c0 mux1_5 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_6a tap12 c0b mux1_6 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_6b tap13 c0 mux1_6 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_7a tap14 c0b mux1_7 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_7b tap15 c0 mux1_7 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_8a tap16 c0b mux1_8 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_8b tap17 c0 mux1_8 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_9a tap18 c0b mux1_9 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_9b tap19 c0 mux1_9 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_10a tap20 c0b mux1_10 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_10b tap21 c0 mux1_10 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_11a tap22 c0b mux1_11 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_11b tap23 c0 mux1_11 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_12a tap24 c0b mux1_12 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_12b tap25 c0 mux1_12 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_13a tap26 c0b mux1_13 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_13b tap27 c0 mux1_13 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_14a tap28 c0b mux1_14 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_14b tap29 c0 mux1_14 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_15a tap30 c0b mux1_15 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_15b tap31 c0 mux1_15 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_16a tap32 c0b mux1_16 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_16b tap33 c0 mux1_16 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_17a tap34 c0b mux1_17 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_17b tap35 c0 mux1_17 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_18a tap36 c0b mux1_18 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_18b tap37 c0 mux1_18 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_19a tap38 c0b mux1_19 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_19b tap39 c0 mux1_19 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_20a tap40 c0b mux1_20 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_20b tap41 c0 mux1_20 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_21a tap42 c0b mux1_21 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_21b tap43 c0 mux1_21 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_22a tap44 c0b mux1_22 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_22b tap45 c0 mux1_22 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_23a tap46 c0b mux1_23 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_23b tap47 c0 mux1_23 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_24a tap48 c0b mux1_24 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_24b tap49 c0 mux1_24 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_25a tap50 c0b mux1_25 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_25b tap51 c0 mux1_25 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_26a tap52 c0b mux1_26 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_26b tap53 c0 mux1_26 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_27a tap54 c0b mux1_27 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_27b tap55 c0 mux1_27 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_28a tap56 c0b mux1_28 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_28b tap57 c0 mux1_28 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_29a tap58 c0b mux1_29 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_29b tap59 c0 mux1_29 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_30a tap60 c0b mux1_30 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_30b tap61 c0 mux1_30 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_31a tap62 c0b mux1_31 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s1_31b tap63 c0 mux1_31 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV

* tree level 2, selected by c1
Nn_s2_0a mux1_0 c1b mux2_0 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_0b mux1_1 c1 mux2_0 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_1a mux1_2 c1b mux2_1 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_1b mux1_3 c1 mux2_1 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_2a mux1_4 c1b mux2_2 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_2b mux1_5 c1 mux2_2 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_3a mux1_6 c1b mux2_3 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_3b mux1_7 c1 mux2_3 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_4a mux1_8 c1b mux2_4 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_4b mux1_9 c1 mux2_4 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_5a mux1_10 c1b mux2_5 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_5b mux1_11 c1 mux2_5 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_6a mux1_12 c1b mux2_6 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_6b mux1_13 c1 mux2_6 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_7a mux1_14 c1b mux2_7 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_7b mux1_15 c1 mux2_7 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_8a mux1_16 c1b mux2_8 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_8b mux1_17 c1 mux2_8 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_9a mux1_18 c1b mux2_9 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_9b mux1_19 c1 mux2_9 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_10a mux1_20 c1b mux2_10 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_10b mux1_21 c1 mux2_10 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_11a mux1_22 c1b mux2_11 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_11b mux1_23 c1 mux2_11 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_12a mux1_24 c1b mux2_12 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_12b mux1_25 c1 mux2_12 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_13a mux1_26 c1b mux2_13 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_13b mux1_27 c1 mux2_13 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_14a mux1_28 c1b mux2_14 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_14b mux1_29 c1 mux2_14 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_15a mux1_30 c1b mux2_15 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s2_15b mux1_31 c1 mux2_15 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV

* tree level 3, selected by c2
Nn_s3_0a mux2_0 c2b mux3_0 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_0b mux2_1 c2 mux3_0 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_1a mux2_2 c2b mux3_1 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_1b mux2_3 c2 mux3_1 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_2a mux2_4 c2b mux3_2 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_2b mux2_5 c2 mux3_2 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_3a mux2_6 c2b mux3_3 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_3b mux2_7 c2 mux3_3 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_4a mux2_8 c2b mux3_4 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_4b mux2_9 c2 mux3_4 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_5a mux2_10 c2b mux3_5 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_5b mux2_11 c2 mux3_5 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_6a mux2_12 c2b mux3_6 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_6b mux2_13 c2 mux3_6 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_7a mux2_14 c2b mux3_7 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV
Nn_s3_7b mux2_15 c2 mux3_7 vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: off switches here see only a few mV

* tree level 4, selected by c3
Nn_s4_0a mux3_0 c3b mux4_0 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s4_0b mux3_1 c3 mux4_0 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s4_1a mux3_2 c3b mux4_1 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s4_1b mux3_3 c3 mux4_1 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s4_2a mux3_4 c3b mux4_2 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s4_2b mux3_5 c3 mux4_2 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s4_3a mux3_6 c3b mux4_3 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s4_3b mux3_7 c3 mux4_3 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV

* tree level 5, selected by c4
Nn_s5_0a mux4_0 c4b mux5_0 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s5_0b mux4_1 c4 mux5_0 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s5_1a mux4_2 c4b mux5_1 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s5_1b mux4_3 c4 mux5_1 vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV

* tree level 6, selected by c5
Nn_s6_0a mux5_0 c5b vref vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV
Nn_s6_0b mux5_1 c5 vref vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: off switches here see up to 128 mV

* output decoupling
Cdecouple vref vss {100f*cscale} $ 100 fF: holds the preamplifier's kickback near 2 mV, where 20 fF let vref ripple 10 to 19 mV with the data

Cw_c0b c0b vss {0.15f*wire_scale}
Cw_c1b c1b vss {0.15f*wire_scale}
Cw_c2b c2b vss {0.15f*wire_scale}
Cw_c3b c3b vss {0.15f*wire_scale}
Cw_c4b c4b vss {0.15f*wire_scale}
Cw_c5b c5b vss {0.15f*wire_scale}
Cw_tap1 tap1 vss {0.15f*wire_scale}
Cw_tap2 tap2 vss {0.15f*wire_scale}
Cw_tap3 tap3 vss {0.15f*wire_scale}
Cw_tap4 tap4 vss {0.15f*wire_scale}
Cw_tap5 tap5 vss {0.15f*wire_scale}
Cw_tap6 tap6 vss {0.15f*wire_scale}
Cw_tap7 tap7 vss {0.15f*wire_scale}
Cw_tap8 tap8 vss {0.15f*wire_scale}
Cw_tap9 tap9 vss {0.15f*wire_scale}
Cw_tap10 tap10 vss {0.15f*wire_scale}
Cw_tap11 tap11 vss {0.15f*wire_scale}
Cw_tap12 tap12 vss {0.15f*wire_scale}
Cw_tap13 tap13 vss {0.15f*wire_scale}
Cw_tap14 tap14 vss {0.15f*wire_scale}
Cw_tap15 tap15 vss {0.15f*wire_scale}
Cw_tap16 tap16 vss {0.15f*wire_scale}
Cw_tap17 tap17 vss {0.15f*wire_scale}
Cw_tap18 tap18 vss {0.15f*wire_scale}
Cw_tap19 tap19 vss {0.15f*wire_scale}
Cw_tap20 tap20 vss {0.15f*wire_scale}
Cw_tap21 tap21 vss {0.15f*wire_scale}
Cw_tap22 tap22 vss {0.15f*wire_scale}
Cw_tap23 tap23 vss {0.15f*wire_scale}
Cw_tap24 tap24 vss {0.15f*wire_scale}
Cw_tap25 tap25 vss {0.15f*wire_scale}
Cw_tap26 tap26 vss {0.15f*wire_scale}
Cw_tap27 tap27 vss {0.15f*wire_scale}
Cw_tap28 tap28 vss {0.15f*wire_scale}
Cw_tap29 tap29 vss {0.15f*wire_scale}
Cw_tap30 tap30 vss {0.15f*wire_scale}
Cw_tap31 tap31 vss {0.15f*wire_scale}
Cw_tap32 tap32 vss {0.15f*wire_scale}
Cw_tap33 tap33 vss {0.15f*wire_scale}
Cw_tap34 tap34 vss {0.15f*wire_scale}
Cw_tap35 tap35 vss {0.15f*wire_scale}
Cw_tap36 tap36 vss {0.15f*wire_scale}
Cw_tap37 tap37 vss {0.15f*wire_scale}
Cw_tap38 tap38 vss {0.15f*wire_scale}
Cw_tap39 tap39 vss {0.15f*wire_scale}
Cw_tap40 tap40 vss {0.15f*wire_scale}
Cw_tap41 tap41 vss {0.15f*wire_scale}
Cw_tap42 tap42 vss {0.15f*wire_scale}
Cw_tap43 tap43 vss {0.15f*wire_scale}
Cw_tap44 tap44 vss {0.15f*wire_scale}
Cw_tap45 tap45 vss {0.15f*wire_scale}
Cw_tap46 tap46 vss {0.15f*wire_scale}
Cw_tap47 tap47 vss {0.15f*wire_scale}
Cw_tap48 tap48 vss {0.15f*wire_scale}
Cw_tap49 tap49 vss {0.15f*wire_scale}
Cw_tap50 tap50 vss {0.15f*wire_scale}
Cw_tap51 tap51 vss {0.15f*wire_scale}
Cw_tap52 tap52 vss {0.15f*wire_scale}
Cw_tap53 tap53 vss {0.15f*wire_scale}
Cw_tap54 tap54 vss {0.15f*wire_scale}
Cw_tap55 tap55 vss {0.15f*wire_scale}
Cw_tap56 tap56 vss {0.15f*wire_scale}
Cw_tap57 tap57 vss {0.15f*wire_scale}
Cw_tap58 tap58 vss {0.15f*wire_scale}
Cw_tap59 tap59 vss {0.15f*wire_scale}
Cw_tap60 tap60 vss {0.15f*wire_scale}
Cw_tap61 tap61 vss {0.15f*wire_scale}
Cw_tap62 tap62 vss {0.15f*wire_scale}
Cw_tap63 tap63 vss {0.15f*wire_scale}
Cw_mux1_0 mux1_0 vss {0.15f*wire_scale}
Cw_mux1_1 mux1_1 vss {0.15f*wire_scale}
Cw_mux1_2 mux1_2 vss {0.15f*wire_scale}
Cw_mux1_3 mux1_3 vss {0.15f*wire_scale}
Cw_mux1_4 mux1_4 vss {0.15f*wire_scale}
Cw_mux1_5 mux1_5 vss {0.15f*wire_scale}
Cw_mux1_6 mux1_6 vss {0.15f*wire_scale}
Cw_mux1_7 mux1_7 vss {0.15f*wire_scale}
Cw_mux1_8 mux1_8 vss {0.15f*wire_scale}
Cw_mux1_9 mux1_9 vss {0.15f*wire_scale}
Cw_mux1_10 mux1_10 vss {0.15f*wire_scale}
Cw_mux1_11 mux1_11 vss {0.15f*wire_scale}
Cw_mux1_12 mux1_12 vss {0.15f*wire_scale}
Cw_mux1_13 mux1_13 vss {0.15f*wire_scale}
Cw_mux1_14 mux1_14 vss {0.15f*wire_scale}
Cw_mux1_15 mux1_15 vss {0.15f*wire_scale}
Cw_mux1_16 mux1_16 vss {0.15f*wire_scale}
Cw_mux1_17 mux1_17 vss {0.15f*wire_scale}
Cw_mux1_18 mux1_18 vss {0.15f*wire_scale}
Cw_mux1_19 mux1_19 vss {0.15f*wire_scale}
Cw_mux1_20 mux1_20 vss {0.15f*wire_scale}
Cw_mux1_21 mux1_21 vss {0.15f*wire_scale}
Cw_mux1_22 mux1_22 vss {0.15f*wire_scale}
Cw_mux1_23 mux1_23 vss {0.15f*wire_scale}
Cw_mux1_24 mux1_24 vss {0.15f*wire_scale}
Cw_mux1_25 mux1_25 vss {0.15f*wire_scale}
Cw_mux1_26 mux1_26 vss {0.15f*wire_scale}
Cw_mux1_27 mux1_27 vss {0.15f*wire_scale}
Cw_mux1_28 mux1_28 vss {0.15f*wire_scale}
Cw_mux1_29 mux1_29 vss {0.15f*wire_scale}
Cw_mux1_30 mux1_30 vss {0.15f*wire_scale}
Cw_mux1_31 mux1_31 vss {0.15f*wire_scale}
Cw_mux2_0 mux2_0 vss {0.15f*wire_scale}
Cw_mux2_1 mux2_1 vss {0.15f*wire_scale}
Cw_mux2_2 mux2_2 vss {0.15f*wire_scale}
Cw_mux2_3 mux2_3 vss {0.15f*wire_scale}
Cw_mux2_4 mux2_4 vss {0.15f*wire_scale}
Cw_mux2_5 mux2_5 vss {0.15f*wire_scale}
Cw_mux2_6 mux2_6 vss {0.15f*wire_scale}
Cw_mux2_7 mux2_7 vss {0.15f*wire_scale}
Cw_mux2_8 mux2_8 vss {0.15f*wire_scale}
Cw_mux2_9 mux2_9 vss {0.15f*wire_scale}
Cw_mux2_10 mux2_10 vss {0.15f*wire_scale}
Cw_mux2_11 mux2_11 vss {0.15f*wire_scale}
Cw_mux2_12 mux2_12 vss {0.15f*wire_scale}
Cw_mux2_13 mux2_13 vss {0.15f*wire_scale}
Cw_mux2_14 mux2_14 vss {0.15f*wire_scale}
Cw_mux2_15 mux2_15 vss {0.15f*wire_scale}
Cw_mux3_0 mux3_0 vss {0.15f*wire_scale}
Cw_mux3_1 mux3_1 vss {0.15f*wire_scale}
Cw_mux3_2 mux3_2 vss {0.15f*wire_scale}
Cw_mux3_3 mux3_3 vss {0.15f*wire_scale}
Cw_mux3_4 mux3_4 vss {0.15f*wire_scale}
Cw_mux3_5 mux3_5 vss {0.15f*wire_scale}
Cw_mux3_6 mux3_6 vss {0.15f*wire_scale}
Cw_mux3_7 mux3_7 vss {0.15f*wire_scale}
Cw_mux4_0 mux4_0 vss {0.15f*wire_scale}
Cw_mux4_1 mux4_1 vss {0.15f*wire_scale}
Cw_mux4_2 mux4_2 vss {0.15f*wire_scale}
Cw_mux4_3 mux4_3 vss {0.15f*wire_scale}
Cw_mux5_0 mux5_0 vss {0.15f*wire_scale}
Cw_mux5_1 mux5_1 vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
.ends vref_dac
