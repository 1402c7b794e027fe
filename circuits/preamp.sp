* preamp
.subckt preamp inp vref cal calb vbp outp outn vdd vss

* calibration switches
Nn_pass inp calb pad_gate vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: about 1 kohm into the 4 fF input gate
Nn_tie pad_gate cal vref vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ rvt: leaks little between pad and ladder when open

* input pair
Np_tail tail vbp vdd vdd pmos_lvt l=40n nfin=36 delvtrand={vt_sigma*agauss(0,1,1)} $ 9x the bias reference, about 75 uA; 40n for output resistance
Np_pad outn pad_gate tail vdd pmos_rvt l=40n nfin=40 delvtrand={vt_sigma*agauss(0,1,1)} $ rvt lifts the tail, so this side stays saturated with the pad at 0 V
Np_vref outp vref tail vdd pmos_rvt l=40n nfin=40 delvtrand={vt_sigma*agauss(0,1,1)} $ 40n: gm/gds above 10 at 105 C

* loads
Rload_p outp vss {4.2k*rscale}
Rload_n outn vss {4.2k*rscale}

Cw_pad_gate pad_gate vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends preamp
