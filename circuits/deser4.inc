* deser4
.subckt deser4 d clk clkb rst q0 q1 q2 q3 vdd vss

* clock dividers, ck4 and ck2 rise on the first clk rise after reset
Xdiv4 clk clkb rst ck4 ck4b vdd vss divider2
Xdiv2 ck4 ck4b rst ck2 ck2b vdd vss divider2

* sample on the clk rise, released half a cycle later between ck4 edges
Xin d clkb clk a ab vdd vss dlatch

* 1:2 at 4 GHz, early bit on the ck4 rise, late bit on the ck4 fall, both released on the fall
Xe1 a ck4b ck4 e1 e1b vdd vss dlatch
Xe2 e1 ck4 ck4b e2 e2b vdd vss dlatch
Xe3 e2 ck4b ck4 e e3b vdd vss dlatch
Xo1 a ck4 ck4b o1 o1b vdd vss dlatch
Xo2 o1 ck4b ck4 o o2b vdd vss dlatch

* 1:4 at 2 GHz, the same split on ck2
Xee1 e ck2b ck2 ee1 ee1b vdd vss dlatch
Xee2 ee1 ck2 ck2b ee2 ee2b vdd vss dlatch
Xee3 ee2 ck2b ck2 q0 q0b vdd vss dlatch
Xoe1 o ck2b ck2 oe1 oe1b vdd vss dlatch
Xoe2 oe1 ck2 ck2b oe2 oe2b vdd vss dlatch
Xoe3 oe2 ck2b ck2 q1 q1b vdd vss dlatch
Xeo1 e ck2 ck2b eo1 eo1b vdd vss dlatch
Xeo2 eo1 ck2b ck2 q2 q2b vdd vss dlatch
Xoo1 o ck2 ck2b oo1 oo1b vdd vss dlatch
Xoo2 oo1 ck2b ck2 q3 q3b vdd vss dlatch

* clock wire loads
Cw_ck4 ck4 vss {2f*wire_scale}
Cw_ck4b ck4b vss {2f*wire_scale}
Cw_ck2 ck2 vss {2f*wire_scale}
Cw_ck2b ck2b vss {2f*wire_scale}

* local wire loads
Cw_a a vss {0.15f*wire_scale}
Cw_ab ab vss {0.15f*wire_scale}
Cw_e1 e1 vss {0.15f*wire_scale}
Cw_e1b e1b vss {0.15f*wire_scale}
Cw_e2 e2 vss {0.15f*wire_scale}
Cw_e2b e2b vss {0.15f*wire_scale}
Cw_e e vss {0.15f*wire_scale}
Cw_e3b e3b vss {0.15f*wire_scale}
Cw_o1 o1 vss {0.15f*wire_scale}
Cw_o1b o1b vss {0.15f*wire_scale}
Cw_o o vss {0.15f*wire_scale}
Cw_o2b o2b vss {0.15f*wire_scale}
Cw_ee1 ee1 vss {0.15f*wire_scale}
Cw_ee1b ee1b vss {0.15f*wire_scale}
Cw_ee2 ee2 vss {0.15f*wire_scale}
Cw_ee2b ee2b vss {0.15f*wire_scale}
Cw_oe1 oe1 vss {0.15f*wire_scale}
Cw_oe1b oe1b vss {0.15f*wire_scale}
Cw_oe2 oe2 vss {0.15f*wire_scale}
Cw_oe2b oe2b vss {0.15f*wire_scale}
Cw_eo1 eo1 vss {0.15f*wire_scale}
Cw_eo1b eo1b vss {0.15f*wire_scale}
Cw_oo1 oo1 vss {0.15f*wire_scale}
Cw_oo1b oo1b vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_q0b q0b vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_q1b q1b vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_q2b q2b vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_q3b q3b vss {0.15f*wire_scale}
.ends deser4
