* serializer8
.subckt serializer8 d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst y yb ck2 vdd vss

* clock dividers, ck4 and ck2 rise on the first ck8 rise after reset
Xdiv4 ck8 ck8b rst ck4 ck4b vdd vss divider2
Xdiv2 ck4 ck4b rst ck2 ck2b vdd vss divider2

* capture on the ck2 fall, early bit of each pair straight, late bit a half cycle later
Xcap0 d0 ck2 ck2b h0 h0b vdd vss dlatch
Xcap4 d4 ck2 ck2b h4 h4b vdd vss dlatch
Xlow4 h4 ck2b ck2 l4 l4b vdd vss dlatch
Xcap2 d2 ck2 ck2b h2 h2b vdd vss dlatch
Xcap6 d6 ck2 ck2b h6 h6b vdd vss dlatch
Xlow6 h6 ck2b ck2 l6 l6b vdd vss dlatch
Xcap1 d1 ck2 ck2b h1 h1b vdd vss dlatch
Xcap5 d5 ck2 ck2b h5 h5b vdd vss dlatch
Xlow5 h5 ck2b ck2 l5 l5b vdd vss dlatch
Xcap3 d3 ck2 ck2b h3 h3b vdd vss dlatch
Xcap7 d7 ck2 ck2b h7 h7b vdd vss dlatch
Xlow7 h7 ck2b ck2 l7 l7b vdd vss dlatch

* 8:4 at 2 GHz
Xmux04 l4 h0 ck2 ck2b w04 vdd vss mux2
Xmux26 l6 h2 ck2 ck2b w26 vdd vss mux2
Xmux15 l5 h1 ck2 ck2b w15 vdd vss mux2
Xmux37 l7 h3 ck2 ck2b w37 vdd vss mux2

* retime to ck4, sampled on its rise
Xre04 w04 ck4b ck4 r04 r04b vdd vss dlatch
Xlo26 w26 ck4b ck4 m26 m26b vdd vss dlatch
Xhi26 m26 ck4 ck4b r26 r26b vdd vss dlatch
Xre15 w15 ck4b ck4 r15 r15b vdd vss dlatch
Xlo37 w37 ck4b ck4 m37 m37b vdd vss dlatch
Xhi37 m37 ck4 ck4b r37 r37b vdd vss dlatch

* 4:2 at 4 GHz
Xmuxe r04 r26 ck4 ck4b even vdd vss mux2
Xmuxo r15 r37 ck4 ck4b odd vdd vss mux2

* retime to ck8, both sampled on its rise, odd held a further half cycle
Xloe even ck8b ck8 me meb vdd vss dlatch
Xhie me ck8 ck8b re reb vdd vss dlatch
Xloo odd ck8b ck8 mo mob vdd vss dlatch
Xhio mo ck8 ck8b no nob vdd vss dlatch
Xlao no ck8b ck8 ro rob vdd vss dlatch

* 2:1 at 8 GHz, the complement from the latch complements
Xmuxy ro re ck8 ck8b y vdd vss mux2
Xmuxyb rob reb ck8 ck8b yb vdd vss mux2

* clock wire loads
Cw_ck4 ck4 vss {2f*wire_scale}
Cw_ck4b ck4b vss {2f*wire_scale}
Cw_ck2 ck2 vss {2f*wire_scale}
Cw_ck2b ck2b vss {2f*wire_scale}

* local wire loads
Cw_h0 h0 vss {0.15f*wire_scale}
Cw_h0b h0b vss {0.15f*wire_scale}
Cw_h1 h1 vss {0.15f*wire_scale}
Cw_h1b h1b vss {0.15f*wire_scale}
Cw_h2 h2 vss {0.15f*wire_scale}
Cw_h2b h2b vss {0.15f*wire_scale}
Cw_h3 h3 vss {0.15f*wire_scale}
Cw_h3b h3b vss {0.15f*wire_scale}
Cw_h4 h4 vss {0.15f*wire_scale}
Cw_h4b h4b vss {0.15f*wire_scale}
Cw_h5 h5 vss {0.15f*wire_scale}
Cw_h5b h5b vss {0.15f*wire_scale}
Cw_h6 h6 vss {0.15f*wire_scale}
Cw_h6b h6b vss {0.15f*wire_scale}
Cw_h7 h7 vss {0.15f*wire_scale}
Cw_h7b h7b vss {0.15f*wire_scale}
Cw_l4 l4 vss {0.15f*wire_scale}
Cw_l4b l4b vss {0.15f*wire_scale}
Cw_l5 l5 vss {0.15f*wire_scale}
Cw_l5b l5b vss {0.15f*wire_scale}
Cw_l6 l6 vss {0.15f*wire_scale}
Cw_l6b l6b vss {0.15f*wire_scale}
Cw_l7 l7 vss {0.15f*wire_scale}
Cw_l7b l7b vss {0.15f*wire_scale}
Cw_w04 w04 vss {0.15f*wire_scale}
Cw_w26 w26 vss {0.15f*wire_scale}
Cw_w15 w15 vss {0.15f*wire_scale}
Cw_w37 w37 vss {0.15f*wire_scale}
Cw_r04 r04 vss {0.15f*wire_scale}
Cw_r04b r04b vss {0.15f*wire_scale}
Cw_m26 m26 vss {0.15f*wire_scale}
Cw_m26b m26b vss {0.15f*wire_scale}
Cw_r26 r26 vss {0.15f*wire_scale}
Cw_r26b r26b vss {0.15f*wire_scale}
Cw_r15 r15 vss {0.15f*wire_scale}
Cw_r15b r15b vss {0.15f*wire_scale}
Cw_m37 m37 vss {0.15f*wire_scale}
Cw_m37b m37b vss {0.15f*wire_scale}
Cw_r37 r37 vss {0.15f*wire_scale}
Cw_r37b r37b vss {0.15f*wire_scale}
Cw_even even vss {0.15f*wire_scale}
Cw_odd odd vss {0.15f*wire_scale}
Cw_me me vss {0.15f*wire_scale}
Cw_meb meb vss {0.15f*wire_scale}
Cw_re re vss {0.15f*wire_scale}
Cw_reb reb vss {0.15f*wire_scale}
Cw_mo mo vss {0.15f*wire_scale}
Cw_mob mob vss {0.15f*wire_scale}
Cw_no no vss {0.15f*wire_scale}
Cw_nob nob vss {0.15f*wire_scale}
Cw_ro ro vss {0.15f*wire_scale}
Cw_rob rob vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_yb yb vss {0.15f*wire_scale}
.ends serializer8
