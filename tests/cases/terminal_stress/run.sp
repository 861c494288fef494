terminal stress case: high ramps to 1.5 V, low falls to -0.25 V, mid sits at 0.5 V
.include cells.spice
vhigh high 0 pwl(0 0 1u 1.5 2u 1.5)
vlow low 0 pwl(0 0 1.5u 0 2u -0.25)
vmid mid 0 0.5
xdut high low mid 0 sampler
.control
tran 10n 2u
write stress.raw
.endc
.end
