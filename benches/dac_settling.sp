* dac_settling: full-scale and bit 9 steps of cdac with dac_drivers

.param tedge=0.1n
.param treset=20n
.param tprepare=30n
.param tfull=130n
.param tmsb=240n
.csparam half={vdd/2}
.csparam lsb={2*vref/1024}

* supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vss vss 0 0
vrefp_source vrefp_ideal 0 {vref}
rvrefp vrefp_ideal vrefp 10
vrefn_source vrefn_ideal 0 0
rvrefn vrefn_ideal vrefn 10

* sequencer stand-in: kit buffers on their own supply
vfull full 0 pwl(0 0 {tfull} 0 {tfull+tedge} {vdd})
vprepare prepare 0 pwl(0 {vdd} {tprepare} {vdd} {tprepare+tedge} 0 {tfull} 0 {tfull+tedge} {vdd})
vmsb msb 0 pwl(0 0 {tmsb} 0 {tmsb+tedge} {vdd})
vreset reset_n 0 pwl(0 0 {treset} 0 {treset+tedge} {vdd})

xbp9 ctlp9 prepare vlogic vss sg13g2_buf_1
xbp8 ctlp8 full vlogic vss sg13g2_buf_1
xbp7 ctlp7 full vlogic vss sg13g2_buf_1
xbp6 ctlp6 full vlogic vss sg13g2_buf_1
xbp5 ctlp5 full vlogic vss sg13g2_buf_1
xbp4 ctlp4 full vlogic vss sg13g2_buf_1
xbp3 ctlp3 full vlogic vss sg13g2_buf_1
xbp2 ctlp2 full vlogic vss sg13g2_buf_1
xbp1 ctlp1 full vlogic vss sg13g2_buf_1
xbpi4 injp4 full vlogic vss sg13g2_buf_1
xbpi3 injp3 full vlogic vss sg13g2_buf_1
xbpi2 injp2 full vlogic vss sg13g2_buf_1
xbpi1 injp1 full vlogic vss sg13g2_buf_1

* n side held in its start state: down bits and injection on vrefp
xbn9 ctln9 msb vlogic vss sg13g2_buf_1
xbn8 ctln8 vlogic vlogic vss sg13g2_buf_1
xbn7 ctln7 vss vlogic vss sg13g2_buf_1
xbn6 ctln6 vlogic vlogic vss sg13g2_buf_1
xbn5 ctln5 vss vlogic vss sg13g2_buf_1
xbn4 ctln4 vlogic vlogic vss sg13g2_buf_1
xbn3 ctln3 vss vlogic vss sg13g2_buf_1
xbn2 ctln2 vlogic vlogic vss sg13g2_buf_1
xbn1 ctln1 vss vlogic vss sg13g2_buf_1
xbni4 injn4 vlogic vlogic vss sg13g2_buf_1
xbni3 injn3 vlogic vlogic vss sg13g2_buf_1
xbni2 injn2 vlogic vlogic vss sg13g2_buf_1
xbni1 injn1 vlogic vlogic vss sg13g2_buf_1

* device under test
xdrivers ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1
+ ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1
+ injp4 injp3 injp2 injp1 injn4 injn3 injn2 injn1
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1
+ bpi4 bpi3 bpi2 bpi1 bni4 bni3 bni2 bni1 vrefp vrefn vdd vss dac_drivers
xdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpi4 bpi3 bpi2 bpi1
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bni4 bni3 bni2 bni1 vss cdac

* sampler and comparator on the top plates
* Both inputs sit at vref/2, where the open switches leak least, and the plates float
* from treset on. The p side's bit 9 samples on vrefp and drops to vrefn first, which
* takes topp near 0 V, so that the full-scale rise of the whole p side ends near vref.
* The n side's bit 9 then lifts topn by half a full scale. Both stay inside the supply.
vinp_source inp_source 0 {vref/2}
vinn_source inn_source 0 {vref/2}
rinp inp_source inp 50
rinn inn_source inn 50
xtrack sample reset_n vlogic vss sg13g2_inv_1
xsampler inp inn topp topn sample vdd vss sampler
vcomparator_clock comparator_clock_source 0 {vdd}
xcomparator_clock comparator_clock comparator_clock_source vlogic vss sg13g2_inv_1
xcomparator topp topn comparator_clock outp outn vdd vss comparator
xcapturep capturep outp vlogic vss sg13g2_inv_1
xcapturen capturen outn vlogic vss sg13g2_inv_1

.control
save v(topp) v(topn) v(ctlp9) v(ctln9)
tran 100p 350n

let missing = 0
let diff = v(topp) - v(topn)

* full-scale step, p side from vrefn to vrefp
let full_edge = -1
meas tran full_edge when v(ctlp9)=$&half rise=1
if full_edge < 0
  echo "error: no edge on ctlp9"
  let missing = missing + 1
  let full_edge = 130n
end
let full_early_time = full_edge + 7n
let full_settled_time = full_edge + 100n
let full_before_time = full_edge - 1n
let full_late_time = full_edge + 80n
let full_quiet_time = full_edge + 20n
let full_early = 1e3
let full_settled = 1e3
let full_before = 1e3
let full_late = 1e3
let full_quiet = 1e3
meas tran full_early find diff at=$&full_early_time
meas tran full_settled find diff at=$&full_settled_time
meas tran full_before find diff at=$&full_before_time
meas tran full_late find diff at=$&full_late_time
meas tran full_quiet find diff at=$&full_quiet_time
if full_early > 100 or full_settled > 100 or full_before > 100 or full_late > 100 or full_quiet > 100
  echo "error: full-scale step not measured"
  let missing = missing + 1
end

* bit 9 step, n side from vrefn to vrefp
let msb_edge = -1
meas tran msb_edge when v(ctln9)=$&half rise=1
if msb_edge < 0
  echo "error: no edge on ctln9"
  let missing = missing + 1
  let msb_edge = 240n
end
let msb_early_time = msb_edge + 7n
let msb_settled_time = msb_edge + 100n
let msb_before_time = msb_edge - 1n
let msb_late_time = msb_edge + 80n
let msb_quiet_time = msb_edge + 20n
let msb_early = 1e3
let msb_settled = 1e3
let msb_before = 1e3
let msb_late = 1e3
let msb_quiet = 1e3
meas tran msb_early find diff at=$&msb_early_time
meas tran msb_settled find diff at=$&msb_settled_time
meas tran msb_before find diff at=$&msb_before_time
meas tran msb_late find diff at=$&msb_late_time
meas tran msb_quiet find diff at=$&msb_quiet_time
if msb_early > 100 or msb_settled > 100 or msb_before > 100 or msb_late > 100 or msb_quiet > 100
  echo "error: bit 9 step not measured"
  let missing = missing + 1
end

if missing > 0
  quit 1
end

* A step far from its ideal size means a driver or port is wrong, and its
* settling error would mean nothing.
let full_step = (full_settled - full_before)/lsb
let msb_step = (msb_before - msb_settled)/lsb
if full_step < 400 or full_step > 520 or msb_step < 200 or msb_step > 260
  echo "error: step sizes $&full_step and $&msb_step LSB are off"
  quit 1
end

* The last 20 ns must be flat, or the settled value is no reference.
let drift_full = abs(full_settled - full_late)/lsb
let drift_msb = abs(msb_settled - msb_late)/lsb
if drift_full > 0.05 or drift_msb > 0.05
  echo "error: still moving at the end, $&drift_full and $&drift_msb LSB"
  quit 1
end

* droop of the floating plates from 20 to 100 ns after each edge, long after settling
let droop_full = abs(full_settled - full_quiet)/lsb
let droop_msb = abs(msb_settled - msb_quiet)/lsb
let droop_worst = droop_full
if droop_msb > droop_full
  let droop_worst = droop_msb
end

let error_full = abs(full_early - full_settled)/lsb
let error_msb = abs(msb_early - msb_settled)/lsb
let error_worst = error_full
if error_msb > error_full
  let error_worst = error_msb
end

echo "fs_step_lsb = $&full_step"
echo "msb_step_lsb = $&msb_step"
echo "error_fs_lsb = $&error_full"
echo "error_msb_lsb = $&error_msb"
echo "error_lsb = $&error_worst"
echo "droop_lsb = $&droop_worst"
.endc

.end
