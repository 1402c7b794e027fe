* retime
.subckt retime d0 d1 d2 d3 d4 d5 d6 d7 clk q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* clock phases, one stage to ckb and two to ck so that they cross together
Npc1 ckb clk vdd vdd pmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: drives 16 latch gates plus clock wire, slow enough to meet ck
Nnc1 ckb clk vss vss nmos_rvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Npc2 ckd clk vdd vdd pmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: sized so that ck lands with ckb
Nnc2 ckd clk vss vss nmos_rvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Npc3 ck ckd vdd vdd pmos_rvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins: same load as ckb
Nnc3 ck ckd vss vss nmos_rvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up

* bit 0 master, follows d0 while clk is low
Np0_1 mxp0 d0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np0_2 mx0 ck mxp0 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn0_2 mx0 ckb mxn0 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn0_1 mxn0 d0 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np0_3 mq0 mx0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn0_3 mq0 mx0 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np0_4 mkp0 mq0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np0_5 mx0 ckb mkp0 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn0_5 mx0 ck mkn0 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn0_4 mkn0 mq0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 0 slave, follows the master while clk is high
Np0_6 sxp0 mq0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np0_7 sx0 ckb sxp0 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn0_7 sx0 ck sxn0 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn0_6 sxn0 mq0 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np0_8 q0 sx0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn0_8 q0 sx0 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np0_9 skp0 q0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np0_10 sx0 ck skp0 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn0_10 sx0 ckb skn0 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn0_9 skn0 q0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 1 master, follows d1 while clk is low
Np1_1 mxp1 d1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np1_2 mx1 ck mxp1 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn1_2 mx1 ckb mxn1 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn1_1 mxn1 d1 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np1_3 mq1 mx1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn1_3 mq1 mx1 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np1_4 mkp1 mq1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np1_5 mx1 ckb mkp1 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn1_5 mx1 ck mkn1 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn1_4 mkn1 mq1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 1 slave, follows the master while clk is high
Np1_6 sxp1 mq1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np1_7 sx1 ckb sxp1 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn1_7 sx1 ck sxn1 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn1_6 sxn1 mq1 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np1_8 q1 sx1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn1_8 q1 sx1 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np1_9 skp1 q1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np1_10 sx1 ck skp1 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn1_10 sx1 ckb skn1 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn1_9 skn1 q1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 2 master, follows d2 while clk is low
Np2_1 mxp2 d2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np2_2 mx2 ck mxp2 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn2_2 mx2 ckb mxn2 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn2_1 mxn2 d2 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np2_3 mq2 mx2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn2_3 mq2 mx2 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np2_4 mkp2 mq2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np2_5 mx2 ckb mkp2 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn2_5 mx2 ck mkn2 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn2_4 mkn2 mq2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 2 slave, follows the master while clk is high
Np2_6 sxp2 mq2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np2_7 sx2 ckb sxp2 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn2_7 sx2 ck sxn2 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn2_6 sxn2 mq2 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np2_8 q2 sx2 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn2_8 q2 sx2 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np2_9 skp2 q2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np2_10 sx2 ck skp2 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn2_10 sx2 ckb skn2 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn2_9 skn2 q2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 3 master, follows d3 while clk is low
Np3_1 mxp3 d3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np3_2 mx3 ck mxp3 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn3_2 mx3 ckb mxn3 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn3_1 mxn3 d3 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np3_3 mq3 mx3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn3_3 mq3 mx3 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np3_4 mkp3 mq3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np3_5 mx3 ckb mkp3 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn3_5 mx3 ck mkn3 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn3_4 mkn3 mq3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 3 slave, follows the master while clk is high
Np3_6 sxp3 mq3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np3_7 sx3 ckb sxp3 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn3_7 sx3 ck sxn3 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn3_6 sxn3 mq3 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np3_8 q3 sx3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn3_8 q3 sx3 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np3_9 skp3 q3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np3_10 sx3 ck skp3 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn3_10 sx3 ckb skn3 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn3_9 skn3 q3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 4 master, follows d4 while clk is low
Np4_1 mxp4 d4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np4_2 mx4 ck mxp4 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn4_2 mx4 ckb mxn4 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn4_1 mxn4 d4 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np4_3 mq4 mx4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn4_3 mq4 mx4 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np4_4 mkp4 mq4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np4_5 mx4 ckb mkp4 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn4_5 mx4 ck mkn4 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn4_4 mkn4 mq4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 4 slave, follows the master while clk is high
Np4_6 sxp4 mq4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np4_7 sx4 ckb sxp4 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn4_7 sx4 ck sxn4 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn4_6 sxn4 mq4 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np4_8 q4 sx4 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn4_8 q4 sx4 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np4_9 skp4 q4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np4_10 sx4 ck skp4 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn4_10 sx4 ckb skn4 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn4_9 skn4 q4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 5 master, follows d5 while clk is low
Np5_1 mxp5 d5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np5_2 mx5 ck mxp5 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn5_2 mx5 ckb mxn5 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn5_1 mxn5 d5 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np5_3 mq5 mx5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn5_3 mq5 mx5 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np5_4 mkp5 mq5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np5_5 mx5 ckb mkp5 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn5_5 mx5 ck mkn5 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn5_4 mkn5 mq5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 5 slave, follows the master while clk is high
Np5_6 sxp5 mq5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np5_7 sx5 ckb sxp5 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn5_7 sx5 ck sxn5 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn5_6 sxn5 mq5 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np5_8 q5 sx5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn5_8 q5 sx5 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np5_9 skp5 q5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np5_10 sx5 ck skp5 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn5_10 sx5 ckb skn5 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn5_9 skn5 q5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 6 master, follows d6 while clk is low
Np6_1 mxp6 d6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np6_2 mx6 ck mxp6 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn6_2 mx6 ckb mxn6 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn6_1 mxn6 d6 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np6_3 mq6 mx6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn6_3 mq6 mx6 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np6_4 mkp6 mq6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np6_5 mx6 ckb mkp6 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn6_5 mx6 ck mkn6 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn6_4 mkn6 mq6 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 6 slave, follows the master while clk is high
Np6_6 sxp6 mq6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np6_7 sx6 ckb sxp6 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn6_7 sx6 ck sxn6 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn6_6 sxn6 mq6 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np6_8 q6 sx6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn6_8 q6 sx6 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np6_9 skp6 q6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np6_10 sx6 ck skp6 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn6_10 sx6 ckb skn6 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn6_9 skn6 q6 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 7 master, follows d7 while clk is low
Np7_1 mxp7 d7 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np7_2 mx7 ck mxp7 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn7_2 mx7 ckb mxn7 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn7_1 mxn7 d7 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np7_3 mq7 mx7 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives the slave input
Nn7_3 mq7 mx7 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np7_4 mkp7 mq7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np7_5 mx7 ckb mkp7 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn7_5 mx7 ck mkn7 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn7_4 mkn7 mq7 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* bit 7 slave, follows the master while clk is high
Np7_6 sxp7 mq7 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: stacked input
Np7_7 sx7 ckb sxp7 vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the data device
Nn7_7 sx7 ck sxn7 vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Nn7_6 sxn7 mq7 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up stack
Np7_8 q7 sx7 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: drives a logic input plus wire
Nn7_8 q7 sx7 vss vss nmos_rvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ balances the pull-up
Np7_9 skp7 q7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Np7_10 sx7 ck skp7 vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn7_10 sx7 ckb skn7 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only
Nn7_9 skn7 q7 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ minimum: holds only

* wire loads
Cw_ckb ckb vss {2f*wire_scale}
Cw_ck ck vss {2f*wire_scale}
Cw_ckd ckd vss {0.15f*wire_scale}
Cw_mxp0 mxp0 vss {0.15f*wire_scale}
Cw_mxn0 mxn0 vss {0.15f*wire_scale}
Cw_mx0 mx0 vss {0.15f*wire_scale}
Cw_mq0 mq0 vss {0.15f*wire_scale}
Cw_mkp0 mkp0 vss {0.15f*wire_scale}
Cw_mkn0 mkn0 vss {0.15f*wire_scale}
Cw_sxp0 sxp0 vss {0.15f*wire_scale}
Cw_sxn0 sxn0 vss {0.15f*wire_scale}
Cw_sx0 sx0 vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_skp0 skp0 vss {0.15f*wire_scale}
Cw_skn0 skn0 vss {0.15f*wire_scale}
Cw_mxp1 mxp1 vss {0.15f*wire_scale}
Cw_mxn1 mxn1 vss {0.15f*wire_scale}
Cw_mx1 mx1 vss {0.15f*wire_scale}
Cw_mq1 mq1 vss {0.15f*wire_scale}
Cw_mkp1 mkp1 vss {0.15f*wire_scale}
Cw_mkn1 mkn1 vss {0.15f*wire_scale}
Cw_sxp1 sxp1 vss {0.15f*wire_scale}
Cw_sxn1 sxn1 vss {0.15f*wire_scale}
Cw_sx1 sx1 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_skp1 skp1 vss {0.15f*wire_scale}
Cw_skn1 skn1 vss {0.15f*wire_scale}
Cw_mxp2 mxp2 vss {0.15f*wire_scale}
Cw_mxn2 mxn2 vss {0.15f*wire_scale}
Cw_mx2 mx2 vss {0.15f*wire_scale}
Cw_mq2 mq2 vss {0.15f*wire_scale}
Cw_mkp2 mkp2 vss {0.15f*wire_scale}
Cw_mkn2 mkn2 vss {0.15f*wire_scale}
Cw_sxp2 sxp2 vss {0.15f*wire_scale}
Cw_sxn2 sxn2 vss {0.15f*wire_scale}
Cw_sx2 sx2 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_skp2 skp2 vss {0.15f*wire_scale}
Cw_skn2 skn2 vss {0.15f*wire_scale}
Cw_mxp3 mxp3 vss {0.15f*wire_scale}
Cw_mxn3 mxn3 vss {0.15f*wire_scale}
Cw_mx3 mx3 vss {0.15f*wire_scale}
Cw_mq3 mq3 vss {0.15f*wire_scale}
Cw_mkp3 mkp3 vss {0.15f*wire_scale}
Cw_mkn3 mkn3 vss {0.15f*wire_scale}
Cw_sxp3 sxp3 vss {0.15f*wire_scale}
Cw_sxn3 sxn3 vss {0.15f*wire_scale}
Cw_sx3 sx3 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_skp3 skp3 vss {0.15f*wire_scale}
Cw_skn3 skn3 vss {0.15f*wire_scale}
Cw_mxp4 mxp4 vss {0.15f*wire_scale}
Cw_mxn4 mxn4 vss {0.15f*wire_scale}
Cw_mx4 mx4 vss {0.15f*wire_scale}
Cw_mq4 mq4 vss {0.15f*wire_scale}
Cw_mkp4 mkp4 vss {0.15f*wire_scale}
Cw_mkn4 mkn4 vss {0.15f*wire_scale}
Cw_sxp4 sxp4 vss {0.15f*wire_scale}
Cw_sxn4 sxn4 vss {0.15f*wire_scale}
Cw_sx4 sx4 vss {0.15f*wire_scale}
Cw_q4 q4 vss {0.15f*wire_scale}
Cw_skp4 skp4 vss {0.15f*wire_scale}
Cw_skn4 skn4 vss {0.15f*wire_scale}
Cw_mxp5 mxp5 vss {0.15f*wire_scale}
Cw_mxn5 mxn5 vss {0.15f*wire_scale}
Cw_mx5 mx5 vss {0.15f*wire_scale}
Cw_mq5 mq5 vss {0.15f*wire_scale}
Cw_mkp5 mkp5 vss {0.15f*wire_scale}
Cw_mkn5 mkn5 vss {0.15f*wire_scale}
Cw_sxp5 sxp5 vss {0.15f*wire_scale}
Cw_sxn5 sxn5 vss {0.15f*wire_scale}
Cw_sx5 sx5 vss {0.15f*wire_scale}
Cw_q5 q5 vss {0.15f*wire_scale}
Cw_skp5 skp5 vss {0.15f*wire_scale}
Cw_skn5 skn5 vss {0.15f*wire_scale}
Cw_mxp6 mxp6 vss {0.15f*wire_scale}
Cw_mxn6 mxn6 vss {0.15f*wire_scale}
Cw_mx6 mx6 vss {0.15f*wire_scale}
Cw_mq6 mq6 vss {0.15f*wire_scale}
Cw_mkp6 mkp6 vss {0.15f*wire_scale}
Cw_mkn6 mkn6 vss {0.15f*wire_scale}
Cw_sxp6 sxp6 vss {0.15f*wire_scale}
Cw_sxn6 sxn6 vss {0.15f*wire_scale}
Cw_sx6 sx6 vss {0.15f*wire_scale}
Cw_q6 q6 vss {0.15f*wire_scale}
Cw_skp6 skp6 vss {0.15f*wire_scale}
Cw_skn6 skn6 vss {0.15f*wire_scale}
Cw_mxp7 mxp7 vss {0.15f*wire_scale}
Cw_mxn7 mxn7 vss {0.15f*wire_scale}
Cw_mx7 mx7 vss {0.15f*wire_scale}
Cw_mq7 mq7 vss {0.15f*wire_scale}
Cw_mkp7 mkp7 vss {0.15f*wire_scale}
Cw_mkn7 mkn7 vss {0.15f*wire_scale}
Cw_sxp7 sxp7 vss {0.15f*wire_scale}
Cw_sxn7 sxn7 vss {0.15f*wire_scale}
Cw_sx7 sx7 vss {0.15f*wire_scale}
Cw_q7 q7 vss {0.15f*wire_scale}
Cw_skp7 skp7 vss {0.15f*wire_scale}
Cw_skn7 skn7 vss {0.15f*wire_scale}
.ends retime
