* xtalk link
* The neighbours drive their lines with the product's own driver, because every pin of the
* product has one. A switching transmitter is the serializer's last 2:1 stage and the driver as built.

.subckt xtalk_tx odd oddb even evenb ck8 ck8b en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd vss
Xmuxy odd even ck8 ck8b y vdd vss mux2
Xmuxyb oddb evenb ck8 ck8b yb vdd vss mux2
Xdrv y yb en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd vss driver
Xpad pad vss pad
.ends xtalk_tx

* Interposer and far-end pins, each terminated and loaded by its preamplifier
.subckt xtalk_line tpad_a tpad_v tpad_b rpad_v vref cal calb vbp vdd vss
Xch tpad_a tpad_v tpad_b rpad_a rpad_v rpad_b vss channel
Xrpad_a rpad_a vss pad
Xterm_a rpad_a vss termination
Xrpad_v rpad_v vss pad
Xterm_v rpad_v vss termination
Xrpad_b rpad_b vss pad
Xterm_b rpad_b vss termination
Xpre_a rpad_a vref cal calb vbp outp_a outn_a vdd vss preamp
Xpre_v rpad_v vref cal calb vbp outp_v outn_v vdd vss preamp
Xpre_b rpad_b vref cal calb vbp outp_b outn_b vdd vss preamp
.ends xtalk_line
