* The cells of bench model
* comparator, extracted by Magic
.subckt comparator inp inn clk outp outn vdd vss
.ends
* sampler
.subckt sampler vinp vinn topp topn sample vdd vss
.ends
* cdac
.subckt cdac topp topn vss
.ends
* dac_drivers
.subckt dac_drivers vdd vss
.ends
