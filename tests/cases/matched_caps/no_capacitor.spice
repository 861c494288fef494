* comparator without wiring capacitance
.subckt comparator inp inn clk outp outn vdd vss
X0 firstp vdd drainp vss sg13_lv_nmos w=1u l=0.13u
.ends comparator
