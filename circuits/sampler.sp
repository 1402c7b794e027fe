* sampler
.subckt sampler inp inn clk t0 t1 t2 t3 t4 t5 q qb vdd vss

* clock inversion
Nn_clock clkb clk vss vss nmos_slvt l=20n nfin=6 delvtrand={vt_sigma*agauss(0,1,1)} $ drives 2 fF of wire, both tails, the resets and the steering in about 9 ps at ss
Np_clock clkb clk vdd vdd pmos_slvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: matches the 6-fin pull-down

* Matched lines
* The devices that set the offset are drawn as 2-fin lines, each with its own threshold draw, so
* a device matches as its whole width would. Per 11 mV of threshold shift on one single-line
* device the trip moved 11 mV at the sampler input for an input or PMOS cross device, 7 mV for
* an NMOS cross device and 6.5 mV for a tail, and every other device moved it under 2 mV.

* split tails
Np_taila_p source_p clkb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 6 fins in 3 lines: 45 ps decision at ss with 5 mV of input
Np_tailb_p source_p clkb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tailc_p source_p clkb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_taila_n source_n clkb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_taila_p
Np_tailb_n source_n clkb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tailc_n source_n clkb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Rsplit source_p source_n {4k*rscale} $ shares a one-sided trim current between the two sources

* input pair
Np_ina_p x_p inp source_p vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: inputs sit between 0.15 and 0.2 V. 8 fins in 4 lines
Np_inb_p x_p inp source_p vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_inc_p x_p inp source_p vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_ind_p x_p inp source_p vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_ina_n x_n inn source_n vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_ina_p
Np_inb_n x_n inn source_n vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_inc_n x_n inn source_n vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_ind_n x_n inn source_n vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line

* regeneration
Np_crossa_p r_p r_n x_p vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: conducts while x is still low. 6 fins in 3 lines
Np_crossb_p r_p r_n x_p vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_crossc_p r_p r_n x_p vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_crossa_n r_n r_p x_n vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_crossa_p
Np_crossb_n r_n r_p x_n vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_crossc_n r_n r_p x_n vdd pmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Nn_crossa_p r_p r_n vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins in 2 lines: pulls the losing side back quickly
Nn_crossb_p r_p r_n vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Nn_crossa_n r_n r_p vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_crossa_p
Nn_crossb_n r_n r_p vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line

* reset
Nn_reset_xp x_p clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: x is within 15 mV of ground before the next evaluation at ss
Nn_reset_xn x_n clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_reset_xp
Nn_reset_rp r_p clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ 1 fin: light load on the latch
Nn_reset_rn r_n clkb vss vss nmos_lvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_reset_rp

* set-reset latch
* The hold devices are lvt to weaken the latch near mid-supply, where the operating point of a
* receiver finds it when the clock is static. With slvt holds that solve failed at some corners and
* temperatures. The NMOS hold turns off sooner, so q is no slower.
Nn_latch_qb qb r_n vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ slvt: q rises two gates after r_n
Nn_hold_qb qb q vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ lvt: see the note above the latch
Np_latch_qb stack_qb r_n vdd vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two in series
Np_hold_qb qb q stack_qb vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: two in series
Nn_latch_q q r_p vss vss nmos_slvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the qb gate
Nn_hold_q q qb vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_hold_qb
Np_latch_q stack_q r_p vdd vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the qb gate
Np_hold_q q qb stack_q vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ mirror of the qb gate

* trim reference
* A resistor from vdd into one diode-connected unit sets the unit current, about 2.5 uA at tt,
* 1.9 uA at ss and 3.5 uA at ff. It has one operating point, unlike a loop that holds a resistor
* at a unit's gate voltage.
Rreference vdd trim_bias {126k*rscale} $ 126 kohm: 68 mV of range at ss. At 122 kohm the top steps at ff already reach 4 mV
Nn_reference trim_bias trim_bias ref_sign vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one trim unit
Nn_reference_sign ref_sign vdd ref_bit vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ copies a unit's sign switch
Nn_reference_bit ref_bit vdd vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ copies a unit's bit switch

* sign
Nn_inv_t5 t5b t5 vss vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_inv_t5 t5b t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level

* Each unit sinks its current from one source node during evaluation only. In reset the
* steering opens and the hold device feeds the units from vdd, so they never stop and x sees
* nothing. A bit that is off holds its unit source at vdd.
* The steering closes one inverter delay before the tails turn on, so at full code the sink
* pulls its source node down before the tail takes over. At ss the 2-fin hold device also lets
* trim_n sag to about 0.13 V in reset at full code. Both effects are part of the measured
* transfer, and four fins in the hold device cut the range at ss by about 10 mV.

* trim bank on source_n, positive codes
Nn_sign0_n bit0_n t5b stack0_n vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: one per unit fin, as in the reference
Nn_bit0_n stack0_n t0 vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: one per unit fin, as in the reference
Np_sign0_n bit0_n t5b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit0_n bit0_n t0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep0_n stack0_n t0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit0_n trim_n trim_bias bit0_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 200n, 2 fins a unit: output resistance at 2.7 uA
Nn_sign1_n bit1_n t5b stack1_n vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: same drop per unit as bit 0
Nn_bit1_n stack1_n t1 vss vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: same drop per unit as bit 0
Np_sign1_n bit1_n t5b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit1_n bit1_n t1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep1_n stack1_n t1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit1a_n trim_n trim_bias bit1_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit1b_n trim_n trim_bias bit1_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_sign2_n bit2_n t5b stack2_n vss nmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: same drop per unit as bit 0
Nn_bit2_n stack2_n t2 vss vss nmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: same drop per unit as bit 0
Np_sign2_n bit2_n t5b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit2_n bit2_n t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep2_n stack2_n t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit2a_n trim_n trim_bias bit2_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit2b_n trim_n trim_bias bit2_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit2c_n trim_n trim_bias bit2_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit2d_n trim_n trim_bias bit2_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_sign3_n bit3_n t5b stack3_n vss nmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: same drop per unit as bit 0
Nn_bit3_n stack3_n t3 vss vss nmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: same drop per unit as bit 0
Np_sign3_n bit3_n t5b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit3_n bit3_n t3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep3_n stack3_n t3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit3a_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit3b_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3c_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3d_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3e_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3f_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3g_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3h_n trim_n trim_bias bit3_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_sign4_n bit4_n t5b stack4_n vss nmos_lvt l=20n nfin=32 delvtrand={vt_sigma*agauss(0,1,1)} $ 32 fins: same drop per unit as bit 0
Nn_bit4_n stack4_n t4 vss vss nmos_lvt l=20n nfin=32 delvtrand={vt_sigma*agauss(0,1,1)} $ 32 fins: same drop per unit as bit 0
Np_sign4_n bit4_n t5b vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit4_n bit4_n t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep4_n stack4_n t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit4a_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit4b_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4c_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4d_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4e_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4f_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4g_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4h_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4i_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4j_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4k_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4l_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4m_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4n_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4o_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4p_n trim_n trim_bias bit4_n vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_steer_n source_n clk trim_n vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: the NMOS passes low source levels
Np_steer_n trim_n clkb source_n vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: the PMOS passes high ones
Np_hold_n trim_n clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: feeds the units in reset

* trim bank on source_p, negative codes
Nn_sign0_p bit0_p t5 stack0_p vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: one per unit fin, as in the reference
Nn_bit0_p stack0_p t0 vss vss nmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 2 fins: one per unit fin, as in the reference
Np_sign0_p bit0_p t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit0_p bit0_p t0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep0_p stack0_p t0 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit0_p trim_p trim_bias bit0_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ 200n, 2 fins a unit: output resistance at 2.7 uA
Nn_sign1_p bit1_p t5 stack1_p vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: same drop per unit as bit 0
Nn_bit1_p stack1_p t1 vss vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: same drop per unit as bit 0
Np_sign1_p bit1_p t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit1_p bit1_p t1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep1_p stack1_p t1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit1a_p trim_p trim_bias bit1_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit1b_p trim_p trim_bias bit1_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_sign2_p bit2_p t5 stack2_p vss nmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: same drop per unit as bit 0
Nn_bit2_p stack2_p t2 vss vss nmos_lvt l=20n nfin=8 delvtrand={vt_sigma*agauss(0,1,1)} $ 8 fins: same drop per unit as bit 0
Np_sign2_p bit2_p t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit2_p bit2_p t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep2_p stack2_p t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit2a_p trim_p trim_bias bit2_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit2b_p trim_p trim_bias bit2_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit2c_p trim_p trim_bias bit2_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit2d_p trim_p trim_bias bit2_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_sign3_p bit3_p t5 stack3_p vss nmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: same drop per unit as bit 0
Nn_bit3_p stack3_p t3 vss vss nmos_lvt l=20n nfin=16 delvtrand={vt_sigma*agauss(0,1,1)} $ 16 fins: same drop per unit as bit 0
Np_sign3_p bit3_p t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit3_p bit3_p t3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep3_p stack3_p t3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit3a_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit3b_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3c_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3d_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3e_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3f_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3g_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit3h_p trim_p trim_bias bit3_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_sign4_p bit4_p t5 stack4_p vss nmos_lvt l=20n nfin=32 delvtrand={vt_sigma*agauss(0,1,1)} $ 32 fins: same drop per unit as bit 0
Nn_bit4_p stack4_p t4 vss vss nmos_lvt l=20n nfin=32 delvtrand={vt_sigma*agauss(0,1,1)} $ 32 fins: same drop per unit as bit 0
Np_sign4_p bit4_p t5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_bit4_p bit4_p t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ static level
Np_keep4_p stack4_p t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ holds the stack node while the bit is off
Nn_unit4a_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ one unit a line: the 7 to 8 carry stepped 16 mV with 4-unit lines
Nn_unit4b_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4c_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4d_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4e_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4f_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4g_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4h_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4i_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4j_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4k_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4l_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4m_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4n_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4o_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_unit4p_p trim_p trim_bias bit4_p vss nmos_lvt l=200n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ unit line
Nn_steer_p source_p clk trim_p vss nmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Nn_steer_n
Np_steer_p trim_p clkb source_p vdd pmos_slvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_steer_n
Np_hold_p trim_p clk vdd vdd pmos_lvt l=20n nfin=2 delvtrand={vt_sigma*agauss(0,1,1)} $ matches Np_hold_n

Cw_clkb clkb vss {2f*wire_scale}
Cw_source_p source_p vss {0.15f*wire_scale}
Cw_source_n source_n vss {0.15f*wire_scale}
Cw_x_p x_p vss {0.15f*wire_scale}
Cw_x_n x_n vss {0.15f*wire_scale}
Cw_r_p r_p vss {0.15f*wire_scale}
Cw_r_n r_n vss {0.15f*wire_scale}
Cw_stack_q stack_q vss {0.15f*wire_scale}
Cw_stack_qb stack_qb vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
Cw_ref_sign ref_sign vss {0.15f*wire_scale}
Cw_ref_bit ref_bit vss {0.15f*wire_scale}
Cw_trim_bias trim_bias vss {0.15f*wire_scale}
Cw_t5b t5b vss {0.15f*wire_scale}
Cw_bit0_n bit0_n vss {0.15f*wire_scale}
Cw_bit1_n bit1_n vss {0.15f*wire_scale}
Cw_bit2_n bit2_n vss {0.15f*wire_scale}
Cw_bit3_n bit3_n vss {0.15f*wire_scale}
Cw_bit4_n bit4_n vss {0.15f*wire_scale}
Cw_stack0_n stack0_n vss {0.15f*wire_scale}
Cw_stack1_n stack1_n vss {0.15f*wire_scale}
Cw_stack2_n stack2_n vss {0.15f*wire_scale}
Cw_stack3_n stack3_n vss {0.15f*wire_scale}
Cw_stack4_n stack4_n vss {0.15f*wire_scale}
Cw_trim_n trim_n vss {0.15f*wire_scale}
Cw_bit0_p bit0_p vss {0.15f*wire_scale}
Cw_bit1_p bit1_p vss {0.15f*wire_scale}
Cw_bit2_p bit2_p vss {0.15f*wire_scale}
Cw_bit3_p bit3_p vss {0.15f*wire_scale}
Cw_bit4_p bit4_p vss {0.15f*wire_scale}
Cw_stack0_p stack0_p vss {0.15f*wire_scale}
Cw_stack1_p stack1_p vss {0.15f*wire_scale}
Cw_stack2_p stack2_p vss {0.15f*wire_scale}
Cw_stack3_p stack3_p vss {0.15f*wire_scale}
Cw_stack4_p stack4_p vss {0.15f*wire_scale}
Cw_trim_p trim_p vss {0.15f*wire_scale}
.ends sampler
