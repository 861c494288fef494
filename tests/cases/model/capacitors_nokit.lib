* a capacitor library in the kit's form, written for the model bench's tests
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param cap_carea_mm='agauss(1, 0.02, (mm_ok != 1 ? 0 : 1))'
C1 PLUS MINUS cmim_core l=l w=w scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim

.subckt cap_rfcmim PLUS MINUS bn
.param cap_carea_mm='agauss(1, 0.05, (mm_ok != 1 ? 0 : 1))'
.ends cap_rfcmim
