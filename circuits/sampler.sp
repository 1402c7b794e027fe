* sampler
.subckt sampler inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock inversion
Nn_clock clkb clk vss vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ drives 2 fF of wire plus both tails in about 12 ps at ss
Np_clock clkb clk vdd vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: matches the 6-fin pull-down

* split tails
Np_tail_p tail_p clkb vdd vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: full current within a few ps of the edge
Np_tail_n tail_n clkb vdd vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_tail_p
Rdegen tail_p tail_n {3k*rscale}

* input pair
Np_in_p x_p inp tail_p vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: inputs sit near 0.2 V
Np_in_n x_n inn tail_n vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_in_p

* regeneration
Np_cross_p r_p r_n x_p vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: starts conducting while x is still low
Np_cross_n r_n r_p x_n vdd pmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_cross_p
Nn_cross_p r_p r_n vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: pulls the losing side back quickly
Nn_cross_n r_n r_p vss vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_cross_p

* reset
Nn_reset_xp x_p clkb vss vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ sinks the trim current during reset
Nn_reset_xn x_n clkb vss vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_reset_xp
Nn_reset_rp r_p clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 1 fin: light load on the latch
Nn_reset_rn r_n clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_reset_rp

* set-reset latch
Nn_latch_qb qb r_n vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: the set path is two gates
Nn_hold_qb qb q vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches the set device
Np_latch_qb stack_qb r_n vdd vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two in series
Np_hold_qb qb q stack_qb vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two in series
Nn_latch_q q r_p vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the qb gate
Nn_hold_q q qb vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the qb gate
Np_latch_q stack_q r_p vdd vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the qb gate
Np_hold_q q qb stack_q vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the qb gate

* trim reference
Np_reference ref_n vss vdd vdd pmos_rvt l=630n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ long rvt: falls at ss, rises at ff
Rreference vdd ref_n {730k*rscale}
Nn_reference ref_n ref_n vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 1:1 mirror
Nn_mirror ref_p ref_n vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 1:1 mirror
Np_diode ref_p ref_p vdd vdd pmos_rvt l=700n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 unit widths, so one unit carries 1/2 of the reference
Cdecouple ref_p vdd {20f*cscale}

* trim decode
Nn_inv_t0 t0b t0 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv_t0 t0b t0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv_t1 t1b t1 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv_t1 t1b t1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv_t2 t2b t2 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv_t2 t2b t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv_t3 t3b t3 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv_t3 t3b t3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv_t4 t4b t4 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv_t4 t4b t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Nn_inv_t5 t5b t5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_inv_t5 t5b t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static
Np_sign_p bank_p t5 vdd vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: under 10 mV drop at full code
Nn_sign_p bank_p t5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the unused bank at ground
Np_sign_n bank_n t5b vdd vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_sign_p
Nn_sign_n bank_n t5b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the unused bank at ground

* trim units into x_p
Np_bit0_p bit0_p t0b bank_p vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 1 fins: same drop per unit at every bit
Nn_bit0_p bit0_p t0b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit0_p x_p ref_p bit0_p vdd pmos_rvt l=700n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 1 unit widths
Np_bit1_p bit1_p t1b bank_p vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: same drop per unit at every bit
Nn_bit1_p bit1_p t1b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit1_p x_p ref_p bit1_p vdd pmos_rvt l=700n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 unit widths
Np_bit2_p bit2_p t2b bank_p vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: same drop per unit at every bit
Nn_bit2_p bit2_p t2b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit2_p x_p ref_p bit2_p vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 unit widths
Np_bit3_p bit3_p t3b bank_p vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: same drop per unit at every bit
Nn_bit3_p bit3_p t3b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit3a_p x_p ref_p bit3_p vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit3b_p x_p ref_p bit3_p vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_bit4_p bit4_p t4b bank_p vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: same drop per unit at every bit
Nn_bit4_p bit4_p t4b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit4a_p x_p ref_p bit4_p vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit4b_p x_p ref_p bit4_p vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit4c_p x_p ref_p bit4_p vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit4d_p x_p ref_p bit4_p vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits

* trim units into x_n
Np_bit0_n bit0_n t0b bank_n vdd pmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 1 fins: same drop per unit at every bit
Nn_bit0_n bit0_n t0b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit0_n x_n ref_p bit0_n vdd pmos_rvt l=700n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 1 unit widths
Np_bit1_n bit1_n t1b bank_n vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: same drop per unit at every bit
Nn_bit1_n bit1_n t1b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit1_n x_n ref_p bit1_n vdd pmos_rvt l=700n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 unit widths
Np_bit2_n bit2_n t2b bank_n vdd pmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: same drop per unit at every bit
Nn_bit2_n bit2_n t2b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit2_n x_n ref_p bit2_n vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 unit widths
Np_bit3_n bit3_n t3b bank_n vdd pmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: same drop per unit at every bit
Nn_bit3_n bit3_n t3b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit3a_n x_n ref_p bit3_n vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit3b_n x_n ref_p bit3_n vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_bit4_n bit4_n t4b bank_n vdd pmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: same drop per unit at every bit
Nn_bit4_n bit4_n t4b vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds an unused bit at ground
Np_unit4a_n x_n ref_p bit4_n vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit4b_n x_n ref_p bit4_n vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit4c_n x_n ref_p bit4_n vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits
Np_unit4d_n x_n ref_p bit4_n vdd pmos_rvt l=700n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4-fin segment: averages mismatch across the upper bits

Cw_clkb clkb vss {2f*wire_scale}
Cw_tail_p tail_p vss {0.15f*wire_scale}
Cw_tail_n tail_n vss {0.15f*wire_scale}
Cw_x_p x_p vss {0.15f*wire_scale}
Cw_x_n x_n vss {0.15f*wire_scale}
Cw_r_p r_p vss {0.15f*wire_scale}
Cw_r_n r_n vss {0.15f*wire_scale}
Cw_stack_q stack_q vss {0.15f*wire_scale}
Cw_stack_qb stack_qb vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
Cw_ref_n ref_n vss {0.15f*wire_scale}
Cw_ref_p ref_p vss {0.15f*wire_scale}
Cw_bank_p bank_p vss {0.15f*wire_scale}
Cw_bank_n bank_n vss {0.15f*wire_scale}
Cw_t0b t0b vss {0.15f*wire_scale}
Cw_t1b t1b vss {0.15f*wire_scale}
Cw_t2b t2b vss {0.15f*wire_scale}
Cw_t3b t3b vss {0.15f*wire_scale}
Cw_t4b t4b vss {0.15f*wire_scale}
Cw_t5b t5b vss {0.15f*wire_scale}
Cw_bit0_p bit0_p vss {0.15f*wire_scale}
Cw_bit1_p bit1_p vss {0.15f*wire_scale}
Cw_bit2_p bit2_p vss {0.15f*wire_scale}
Cw_bit3_p bit3_p vss {0.15f*wire_scale}
Cw_bit4_p bit4_p vss {0.15f*wire_scale}
Cw_bit0_n bit0_n vss {0.15f*wire_scale}
Cw_bit1_n bit1_n vss {0.15f*wire_scale}
Cw_bit2_n bit2_n vss {0.15f*wire_scale}
Cw_bit3_n bit3_n vss {0.15f*wire_scale}
Cw_bit4_n bit4_n vss {0.15f*wire_scale}
.ends sampler
