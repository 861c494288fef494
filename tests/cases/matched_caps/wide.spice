* comparator, extracted by hand: the latch pair 25 aF apart
.subckt comparator inp inn clk outp outn vdd vss
Cw0 firstp vss 1e-15
Cw1 firstn vss 1e-15
Cw2 latchp vss 2.025e-15
Cw3 latchn vss 2e-15
.ends comparator
