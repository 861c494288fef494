* a netlist without the comparator
.subckt sampler a b
Cw0 firstp vss 1e-15
.ends sampler
