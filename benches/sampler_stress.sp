sampler terminal voltages and track settling over a full-scale tone at fs/6

.param period={30/60meg}
.param cycle={1/60meg}
.param first={100n}
.param edge={0.1n}
.param middle={vref/2}
.param amplitude={vref/2-0.02}
.param change={10n}

vsupply vdd 0 {vdd}
vground vss 0 0

* sample clock as the sequencer gives it: hold from reset, then 25 ns of track each conversion
vclock clock_in vdd pulse(0 {-vdd} {first} 0.2n 0.2n {1.5*cycle} {period})
xclock sample clock_in vdd vss sg13g2_inv_1

* full-scale tone at fs/6, held between samples, through 50 ohm
* The six samples sit at 30, 90, 150, 210, 270 and 330 degrees of the tone, so the inputs come
* within 20 mV of both rails and the largest step between samples is a whole amplitude, the
* largest that a tone in the band can make. Each new value arrives 10 ns before its track phase.
vinput_p source_p vss pwl(0 {middle+amplitude/2}
+ {first+period-change} {middle+amplitude/2} {first+period-change+edge} {middle+amplitude}
+ {first+2*period-change} {middle+amplitude} {first+2*period-change+edge} {middle+amplitude/2}
+ {first+3*period-change} {middle+amplitude/2} {first+3*period-change+edge} {middle-amplitude/2}
+ {first+4*period-change} {middle-amplitude/2} {first+4*period-change+edge} {middle-amplitude}
+ {first+5*period-change} {middle-amplitude} {first+5*period-change+edge} {middle-amplitude/2})
vinput_n source_n vss pwl(0 {middle-amplitude/2}
+ {first+period-change} {middle-amplitude/2} {first+period-change+edge} {middle-amplitude}
+ {first+2*period-change} {middle-amplitude} {first+2*period-change+edge} {middle-amplitude/2}
+ {first+3*period-change} {middle-amplitude/2} {first+3*period-change+edge} {middle+amplitude/2}
+ {first+4*period-change} {middle+amplitude/2} {first+4*period-change+edge} {middle+amplitude}
+ {first+5*period-change} {middle+amplitude} {first+5*period-change+edge} {middle+amplitude/2})
rsource_p source_p vinp 50
rsource_n source_n vinn 50

xsampler vinp vinn topp topn sample vdd vss sampler

* The plates start on the sample before the first, at 330 degrees, as the bottom plates return
* them there at the start of every track phase.
.ic v(topp)={middle-amplitude/2} v(topn)={middle+amplitude/2}

* DAC stand-in
* Each top plate carries a bit 9 half, a bit 8 quarter and a fixed quarter of the array. Bit 9
* starts on vrefn and goes up on the lower side, bit 8 starts on vrefp and goes down on the side
* that is then higher. The n side's bit 9 goes up in the first three conversions and the p
* side's in the last three; bit 8 goes down on the n side in conversions 1, 3 and 5 and on the
* p side in 2, 4 and 6. Each bit returns to its start state as the next track phase begins.
vbit9_p bit9_p_in vss pulse({vdd} 0 {first+3*period+3*cycle} {edge} {edge} {27*cycle-edge} {period} 3)
vbit9_n bit9_n_in vss pulse({vdd} 0 {first+3*cycle} {edge} {edge} {27*cycle-edge} {period} 3)
vbit8_p bit8_p_in vss pulse(0 {vdd} {first+period+4*cycle} {edge} {edge} {26*cycle-edge} {2*period} 3)
vbit8_n bit8_n_in vss pulse(0 {vdd} {first+4*cycle} {edge} {edge} {26*cycle-edge} {2*period} 3)
xdriver9_p bottom9_p bit9_p_in vdd vss sg13g2_inv_16
xdriver9_n bottom9_n bit9_n_in vdd vss sg13g2_inv_16
xdriver8_p bottom8_p bit8_p_in vdd vss sg13g2_inv_16
xdriver8_n bottom8_n bit8_n_in vdd vss sg13g2_inv_16
xbit9_p topp bottom9_p cap_cmim w=38.2u l=38.2u
xbit9_n topn bottom9_n cap_cmim w=38.2u l=38.2u
xbit8_p topp bottom8_p cap_cmim w=27u l=27u
xbit8_n topn bottom8_n cap_cmim w=27u l=27u
xrest_p topp vss cap_cmim w=27u l=27u
xrest_n topn vss cap_cmim w=27u l=27u
cwire_p topp vss 30f
cwire_n topn vss 30f

.csparam first_track={first}
.csparam track_length={1.5*cycle}
.csparam period_length={period}
.csparam cycle_length={cycle}
.csparam middle_level={middle}
.csparam amplitude_level={amplitude}
.csparam lsb={2*vref/1024}

.control
tran 0.1n 3.1u
write stress.raw

let missing = 0
let drop_p = v(vinp)-v(topp)
let drop_n = v(vinn)-v(topn)
let source_drop_p = v(source_p)-v(vinp)
let source_drop_n = v(source_n)-v(vinn)
let held = v(topp)-v(topn)

* track settling
* The p side steps up by a whole amplitude in track phase 1 and the n side in phase 4. The time
* constant comes from the plate's approach from 10 % to 1 % of the step, after the gate has
* risen. The switch resistance is its drop over the current through the 50 ohm source at the
* 10 % point of those steps and of the half-amplitude steps onto the top rail (phases 2 and 5).
let tau = vector(2)
let resistance = vector(4)
let index = 0
foreach side p n
  let full_phase = 0
  if index > 1
    let full_phase = 3
  end
  foreach kind 0 1
    let phase = full_phase+$kind
    let target = middle_level+amplitude_level/2
    let step = amplitude_level
    if $kind > 0
      let target = middle_level+amplitude_level
      let step = amplitude_level/2
    end
    let start = first_track+phase*period_length
    let stop = start+track_length
    let level_far = target-0.1*step
    let level_near = target-0.01*step
    let far = -1
    let near = -1
    let drop = 1e3
    let source_drop = 1e3
    meas tran far when v(top$side)=$&level_far rise=1 td=$&start
    meas tran near when v(top$side)=$&level_near rise=1 td=$&start
    if far < start | far > stop | near < far | near > stop
      let shown = phase+1
      echo "error: the $side side did not settle in track phase $&shown"
      let missing = missing+1
      let far = start
      let near = start
    end
    meas tran drop find drop_$side at=$&far
    meas tran source_drop find source_drop_$side at=$&far
    if drop > 100 | source_drop > 100 | source_drop <= 0
      echo "error: switch drop of the $side side not measured"
      let missing = missing+1
      let source_drop = 1
    end
    let resistance[index] = 50*drop/source_drop
    if $kind = 0
      let tau[index/2] = (near-far)/ln(10)
    end
    let index = index+1
  end
end

* hold droop
* Difference between the plates from cycle 6, after bit 8 has moved, to just before the input
* changes for the next sample, in each conversion.
let droop = vector(6)
let index = 0
while index < 6
  let begin_time = first_track+index*period_length+6*cycle_length
  let end_time = first_track+(index+1)*period_length-11n
  let held_begin = 1e3
  let held_end = 1e3
  meas tran held_begin find held at=$&begin_time
  meas tran held_end find held at=$&end_time
  if held_begin > 100 | held_end > 100
    let shown = index+1
    echo "error: hold of conversion $&shown not measured"
    let missing = missing+1
  end
  let droop[index] = abs(held_end-held_begin)/lsb
  let index = index+1
end

if missing > 0
  quit 1
end

let tau_p = tau[0]*1e9
let tau_n = tau[1]*1e9
let tau_worst = vecmax(tau)*1e9
let resistance_worst = vecmax(resistance)
let droop_worst = vecmax(droop)
echo "track_tau_p_ns = $&tau_p"
echo "track_tau_n_ns = $&tau_n"
echo "track_tau_ns = $&tau_worst"
echo "switch_ohm = $&resistance_worst"
echo "hold_droop_lsb = $&droop_worst"
.endc

.end
