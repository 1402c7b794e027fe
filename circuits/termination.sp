* termination
.subckt termination pad vss
Rterm pad vss {50*rscale} $ matches the line
.ends termination
