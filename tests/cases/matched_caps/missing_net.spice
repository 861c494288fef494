* comparator, extracted by hand: latchn has no capacitor
.subckt comparator inp inn clk outp outn vdd vss
Cw0 firstp vss 1e-15
Cw1 firstn vss 1e-15
Cw2 latchp vss 2e-15
.ends comparator
