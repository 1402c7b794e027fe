* driver
.subckt driver d db en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd vss

* Set the edge rate
* The segments switch one chain stage apart, so the pad ramps in steps. Far-end crosstalk
* follows the peak slope at the pad, and a weaker pre-driver that lowers it leaves an RC tail
* that costs more eye height at ss than the crosstalk it saves.
.param rise_fins=3 fall_fins=3

* Delay the data for each segment
* Two interleaved chains run from d and db, so each tap offers both polarities.
* Segments 6 and 7 share the last tap, which ends the ramp a stage sooner and keeps eye height at ss.
Ndelay_up1_p data_up1 db vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_up1_n data_up1 db vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_down1_p data_down1 d vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_down1_n data_down1 d vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_up2_p data_up2 data_down1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_up2_n data_up2 data_down1 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_down2_p data_down2 data_up1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_down2_n data_down2 data_up1 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_up3_p data_up3 data_down2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_up3_n data_up3 data_down2 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_down3_p data_down3 data_up2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_down3_n data_down3 data_up2 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_up4_p data_up4 data_down3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_up4_n data_up4 data_down3 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_down4_p data_down4 data_up3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_down4_n data_down4 data_up3 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_up5_p data_up5 data_down4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_up5_n data_up5 data_down4 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_down5_p data_down5 data_up4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_down5_n data_down5 data_up4 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_up6_p data_up6 data_down5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_up6_n data_up6 data_down5 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Ndelay_down6_p data_down6 data_up5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin slvt gives the step, about 6.5 ps at ss
Ndelay_down6_n data_down6 data_up5 vss vss nmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the pull-up, so both edges step alike
Cw_data_up1 data_up1 vss {0.15f*wire_scale}
Cw_data_down1 data_down1 vss {0.15f*wire_scale}
Cw_data_up2 data_up2 vss {0.15f*wire_scale}
Cw_data_down2 data_down2 vss {0.15f*wire_scale}
Cw_data_up3 data_up3 vss {0.15f*wire_scale}
Cw_data_down3 data_down3 vss {0.15f*wire_scale}
Cw_data_up4 data_up4 vss {0.15f*wire_scale}
Cw_data_down4 data_down4 vss {0.15f*wire_scale}
Cw_data_up5 data_up5 vss {0.15f*wire_scale}
Cw_data_down5 data_down5 vss {0.15f*wire_scale}
Cw_data_up6 data_up6 vss {0.15f*wire_scale}
Cw_data_down6 data_down6 vss {0.15f*wire_scale}

* Build the segments
* Half of every segment's resistance is a ballast resistor, so the output resistance
* follows rscale more than the device corners and stays linear over the swing.

* Segment 0
Nup0_data_p nand_up0 d vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on d
Nup0_enable_p nand_up0 en0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup0_data_n nand_up0 d stack_up0 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on d
Nup0_enable_n stack_up0 en0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup0_gate_p gate_up0 nand_up0 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup0_gate_n gate_up0 nand_up0 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown0_data_p nand_down0 db vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on db
Ndown0_enable_p nand_down0 en0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown0_data_n nand_down0 db stack_down0 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on db
Ndown0_enable_n stack_down0 en0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown0_gate_p gate_down0 nand_down0 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown0_gate_n gate_down0 nand_down0 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up0 rises
Rup0_ballast vddq drain_up0 {150*rscale}
Nup0_out drain_up0 gate_up0 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown0_ballast pad drain_down0 {150*rscale}
Ndown0_out drain_down0 gate_down0 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up0 nand_up0 vss {0.15f*wire_scale}
Cw_stack_up0 stack_up0 vss {0.15f*wire_scale}
Cw_gate_up0 gate_up0 vss {0.15f*wire_scale}
Cw_drain_up0 drain_up0 vss {0.15f*wire_scale}
Cw_nand_down0 nand_down0 vss {0.15f*wire_scale}
Cw_stack_down0 stack_down0 vss {0.15f*wire_scale}
Cw_gate_down0 gate_down0 vss {0.15f*wire_scale}
Cw_drain_down0 drain_down0 vss {0.15f*wire_scale}

* Segment 1
Nup1_data_p nand_up1 data_up1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 1
Nup1_enable_p nand_up1 en1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup1_data_n nand_up1 data_up1 stack_up1 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 1
Nup1_enable_n stack_up1 en1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup1_gate_p gate_up1 nand_up1 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup1_gate_n gate_up1 nand_up1 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown1_data_p nand_down1 data_down1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 1
Ndown1_enable_p nand_down1 en1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown1_data_n nand_down1 data_down1 stack_down1 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 1
Ndown1_enable_n stack_down1 en1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown1_gate_p gate_down1 nand_down1 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown1_gate_n gate_down1 nand_down1 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up1 rises
Rup1_ballast vddq drain_up1 {150*rscale}
Nup1_out drain_up1 gate_up1 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown1_ballast pad drain_down1 {150*rscale}
Ndown1_out drain_down1 gate_down1 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up1 nand_up1 vss {0.15f*wire_scale}
Cw_stack_up1 stack_up1 vss {0.15f*wire_scale}
Cw_gate_up1 gate_up1 vss {0.15f*wire_scale}
Cw_drain_up1 drain_up1 vss {0.15f*wire_scale}
Cw_nand_down1 nand_down1 vss {0.15f*wire_scale}
Cw_stack_down1 stack_down1 vss {0.15f*wire_scale}
Cw_gate_down1 gate_down1 vss {0.15f*wire_scale}
Cw_drain_down1 drain_down1 vss {0.15f*wire_scale}

* Segment 2
Nup2_data_p nand_up2 data_up2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 2
Nup2_enable_p nand_up2 en2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup2_data_n nand_up2 data_up2 stack_up2 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 2
Nup2_enable_n stack_up2 en2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup2_gate_p gate_up2 nand_up2 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup2_gate_n gate_up2 nand_up2 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown2_data_p nand_down2 data_down2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 2
Ndown2_enable_p nand_down2 en2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown2_data_n nand_down2 data_down2 stack_down2 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 2
Ndown2_enable_n stack_down2 en2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown2_gate_p gate_down2 nand_down2 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown2_gate_n gate_down2 nand_down2 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up2 rises
Rup2_ballast vddq drain_up2 {150*rscale}
Nup2_out drain_up2 gate_up2 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown2_ballast pad drain_down2 {150*rscale}
Ndown2_out drain_down2 gate_down2 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up2 nand_up2 vss {0.15f*wire_scale}
Cw_stack_up2 stack_up2 vss {0.15f*wire_scale}
Cw_gate_up2 gate_up2 vss {0.15f*wire_scale}
Cw_drain_up2 drain_up2 vss {0.15f*wire_scale}
Cw_nand_down2 nand_down2 vss {0.15f*wire_scale}
Cw_stack_down2 stack_down2 vss {0.15f*wire_scale}
Cw_gate_down2 gate_down2 vss {0.15f*wire_scale}
Cw_drain_down2 drain_down2 vss {0.15f*wire_scale}

* Segment 3
Nup3_data_p nand_up3 data_up3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 3
Nup3_enable_p nand_up3 en3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup3_data_n nand_up3 data_up3 stack_up3 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 3
Nup3_enable_n stack_up3 en3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup3_gate_p gate_up3 nand_up3 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup3_gate_n gate_up3 nand_up3 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown3_data_p nand_down3 data_down3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 3
Ndown3_enable_p nand_down3 en3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown3_data_n nand_down3 data_down3 stack_down3 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 3
Ndown3_enable_n stack_down3 en3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown3_gate_p gate_down3 nand_down3 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown3_gate_n gate_down3 nand_down3 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up3 rises
Rup3_ballast vddq drain_up3 {150*rscale}
Nup3_out drain_up3 gate_up3 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown3_ballast pad drain_down3 {150*rscale}
Ndown3_out drain_down3 gate_down3 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up3 nand_up3 vss {0.15f*wire_scale}
Cw_stack_up3 stack_up3 vss {0.15f*wire_scale}
Cw_gate_up3 gate_up3 vss {0.15f*wire_scale}
Cw_drain_up3 drain_up3 vss {0.15f*wire_scale}
Cw_nand_down3 nand_down3 vss {0.15f*wire_scale}
Cw_stack_down3 stack_down3 vss {0.15f*wire_scale}
Cw_gate_down3 gate_down3 vss {0.15f*wire_scale}
Cw_drain_down3 drain_down3 vss {0.15f*wire_scale}

* Segment 4
Nup4_data_p nand_up4 data_up4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 4
Nup4_enable_p nand_up4 en4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup4_data_n nand_up4 data_up4 stack_up4 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 4
Nup4_enable_n stack_up4 en4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup4_gate_p gate_up4 nand_up4 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup4_gate_n gate_up4 nand_up4 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown4_data_p nand_down4 data_down4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 4
Ndown4_enable_p nand_down4 en4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown4_data_n nand_down4 data_down4 stack_down4 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 4
Ndown4_enable_n stack_down4 en4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown4_gate_p gate_down4 nand_down4 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown4_gate_n gate_down4 nand_down4 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up4 rises
Rup4_ballast vddq drain_up4 {150*rscale}
Nup4_out drain_up4 gate_up4 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown4_ballast pad drain_down4 {150*rscale}
Ndown4_out drain_down4 gate_down4 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up4 nand_up4 vss {0.15f*wire_scale}
Cw_stack_up4 stack_up4 vss {0.15f*wire_scale}
Cw_gate_up4 gate_up4 vss {0.15f*wire_scale}
Cw_drain_up4 drain_up4 vss {0.15f*wire_scale}
Cw_nand_down4 nand_down4 vss {0.15f*wire_scale}
Cw_stack_down4 stack_down4 vss {0.15f*wire_scale}
Cw_gate_down4 gate_down4 vss {0.15f*wire_scale}
Cw_drain_down4 drain_down4 vss {0.15f*wire_scale}

* Segment 5
Nup5_data_p nand_up5 data_up5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 5
Nup5_enable_p nand_up5 en5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup5_data_n nand_up5 data_up5 stack_up5 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 5
Nup5_enable_n stack_up5 en5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup5_gate_p gate_up5 nand_up5 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup5_gate_n gate_up5 nand_up5 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown5_data_p nand_down5 data_down5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 5
Ndown5_enable_p nand_down5 en5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown5_data_n nand_down5 data_down5 stack_down5 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 5
Ndown5_enable_n stack_down5 en5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown5_gate_p gate_down5 nand_down5 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown5_gate_n gate_down5 nand_down5 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up5 rises
Rup5_ballast vddq drain_up5 {150*rscale}
Nup5_out drain_up5 gate_up5 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown5_ballast pad drain_down5 {150*rscale}
Ndown5_out drain_down5 gate_down5 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up5 nand_up5 vss {0.15f*wire_scale}
Cw_stack_up5 stack_up5 vss {0.15f*wire_scale}
Cw_gate_up5 gate_up5 vss {0.15f*wire_scale}
Cw_drain_up5 drain_up5 vss {0.15f*wire_scale}
Cw_nand_down5 nand_down5 vss {0.15f*wire_scale}
Cw_stack_down5 stack_down5 vss {0.15f*wire_scale}
Cw_gate_down5 gate_down5 vss {0.15f*wire_scale}
Cw_drain_down5 drain_down5 vss {0.15f*wire_scale}

* Segment 6
Nup6_data_p nand_up6 data_up6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Nup6_enable_p nand_up6 en6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup6_data_n nand_up6 data_up6 stack_up6 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Nup6_enable_n stack_up6 en6 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup6_gate_p gate_up6 nand_up6 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup6_gate_n gate_up6 nand_up6 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown6_data_p nand_down6 data_down6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Ndown6_enable_p nand_down6 en6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown6_data_n nand_down6 data_down6 stack_down6 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Ndown6_enable_n stack_down6 en6 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown6_gate_p gate_down6 nand_down6 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown6_gate_n gate_down6 nand_down6 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up6 rises
Rup6_ballast vddq drain_up6 {150*rscale}
Nup6_out drain_up6 gate_up6 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown6_ballast pad drain_down6 {150*rscale}
Ndown6_out drain_down6 gate_down6 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up6 nand_up6 vss {0.15f*wire_scale}
Cw_stack_up6 stack_up6 vss {0.15f*wire_scale}
Cw_gate_up6 gate_up6 vss {0.15f*wire_scale}
Cw_drain_up6 drain_up6 vss {0.15f*wire_scale}
Cw_nand_down6 nand_down6 vss {0.15f*wire_scale}
Cw_stack_down6 stack_down6 vss {0.15f*wire_scale}
Cw_gate_down6 gate_down6 vss {0.15f*wire_scale}
Cw_drain_down6 drain_down6 vss {0.15f*wire_scale}

* Segment 7
Nup7_data_p nand_up7 data_up6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Nup7_enable_p nand_up7 en7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup7_data_n nand_up7 data_up6 stack_up7 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Nup7_enable_n stack_up7 en7 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Nup7_gate_p gate_up7 nand_up7 vdd vdd pmos_slvt l=20n nfin={rise_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ 3 fins: 2 cost eye height at ss and 4 gained nothing
Nup7_gate_n gate_up7 nand_up7 vss vss nmos_rvt l=30n nfin={fall_fins} delvtrand={vt_sigma*agauss(0,1,1)} $ sets the segment fall, l=30n matches it to the rise
Ndown7_data_p nand_down7 data_down6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Ndown7_enable_p nand_down7 en7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown7_data_n nand_down7 data_down6 stack_down7 vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, light load on tap 6
Ndown7_enable_n stack_down7 en7 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static, minimum
Ndown7_gate_p gate_down7 nand_down7 vdd vdd pmos_slvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ one fin, the follower has already taken the pad down
Ndown7_gate_n gate_down7 nand_down7 vss vss nmos_slvt l=20n nfin=3 delvtrand={vt_sigma*agauss(0,1,1)} $ lets go before gate_up7 rises
Rup7_ballast vddq drain_up7 {150*rscale}
Nup7_out drain_up7 gate_up7 pad vss nmos_slvt l=20n nfin=50 delvtrand={vt_sigma*agauss(0,1,1)} $ 140 ohm at tt, 290 ohm with the ballast
Rdown7_ballast pad drain_down7 {150*rscale}
Ndown7_out drain_down7 gate_down7 vss vss nmos_slvt l=20n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ same segment resistance as the pull-up
Cw_nand_up7 nand_up7 vss {0.15f*wire_scale}
Cw_stack_up7 stack_up7 vss {0.15f*wire_scale}
Cw_gate_up7 gate_up7 vss {0.15f*wire_scale}
Cw_drain_up7 drain_up7 vss {0.15f*wire_scale}
Cw_nand_down7 nand_down7 vss {0.15f*wire_scale}
Cw_stack_down7 stack_down7 vss {0.15f*wire_scale}
Cw_gate_down7 gate_down7 vss {0.15f*wire_scale}
Cw_drain_down7 drain_down7 vss {0.15f*wire_scale}

Cw_pad pad vss {0.15f*wire_scale}
.ends driver
