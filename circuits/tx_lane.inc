* tx_lane
.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst en0 en1 en2 en3 en4 en5 en6 en7 pad ck2 vddq vdd vss

* 8:1 serializer and driver
Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b rst y yb ck2 vdd vss serializer8
Xdrv y yb en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd vss driver

* transmit pad
Xpad pad vss pad
.ends tx_lane
