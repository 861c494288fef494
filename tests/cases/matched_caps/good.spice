* comparator, extracted by hand for the matched_caps tests
.subckt comparator inp inn clk outp outn vdd vss
X0 firstp vdd drainp vss sg13_lv_nmos w=1u l=0.13u
Cw0 firstp vss 1.5e-15
Cw1 firstn vss 1.49e-15
Cw2 firstp latchp 0.3f
Cw3 firstn latchn 300a
Cw4 firstp firstn 0.1e-15
Cw5 latchp vss 2e-15
Cw6 latchn vss 1.985e-15
+
Cw7 latchp latchn 1e-15
.ends comparator
.subckt other a b
Cw0 firstp vss 1p
.ends other
