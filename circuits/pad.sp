* pad
.subckt pad pad vss
Cpad pad vss {150f*cscale} $ pad, ESD and bump together
.ends pad
