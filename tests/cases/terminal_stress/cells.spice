* resistor stand-ins for the kit's MOS devices, so that plain ngspice runs the case
.subckt sg13_lv_nmos d g s b w=1u l=1u
rchannel d s 1meg
rgate g b 1meg
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=1u
rchannel d s 1meg
rgate g b 1meg
.ends sg13_lv_pmos

.subckt sampler high low mid vss
xfirst high mid inner vss sg13_lv_nmos w=1u
+ l=0.13u
xsecond inner low mid high sg13_lv_pmos w=1u l=0.13u
rinner inner vss 1meg
cplate high vss 1f
.ends sampler
