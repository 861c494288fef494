* comparator, extracted by hand: a capacitor value that is no number
.subckt comparator inp inn clk outp outn vdd vss
Cw0 firstp vss 1e-15
Cw1 firstn vss one.femto
Cw2 latchp vss 2e-15
Cw3 latchn vss 2e-15
.ends comparator
