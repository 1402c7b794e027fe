* preamp
.subckt preamp inp vref cal calb vbp outp outn vdd vss

* calibration switches
Nn_pass inp calb pad_gate vss nmos_lvt l=20n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins: about 1 kohm into the 4 fF input gate
Nn_tie pad_gate cal vref vss nmos_rvt l=20n nfin=1 delvtrand={vt_sigma*agauss(0,1,1)} $ rvt: leaks little between pad and ladder when open

* input pair
* The tail and both inputs are drawn as parallel lines, 9 of 4 fins and 8 of 5 fins, each with
* its own threshold draw, so a device matches as its whole width would. As single lines the pair
* put 15.6 mV sigma of offset on the pad.
Np_tail0 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ 4 fins a line, as in the bias diode: about 70 uA; 40n for output resistance
Np_tail1 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tail2 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tail3 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tail4 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tail5 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tail6 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tail7 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_tail8 tail vbp vdd vdd pmos_lvt l=40n nfin=4 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_pad0 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ rvt lifts the tail, so this side stays saturated with the pad at 0 V
Np_pad1 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_pad2 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_pad3 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_pad4 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_pad5 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_pad6 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_pad7 outn pad_gate tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_vref0 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ 40n: gm/gds above 10 at 105 C
Np_vref1 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_vref2 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_vref3 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_vref4 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_vref5 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_vref6 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line
Np_vref7 outp vref tail vdd pmos_rvt l=40n nfin=5 delvtrand={vt_sigma*agauss(0,1,1)} $ matched line

* loads
Rload_p outp vss {4.2k*rscale}
Rload_n outn vss {4.2k*rscale}

Cw_pad_gate pad_gate vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
.ends preamp
