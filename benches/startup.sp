sampler start-up from power-up, clocked as the sequencer clocks it through and after reset

.param period={30/60meg}
.param cycle={1/60meg}
* Reset is released as the supply passes 90 %. The sequencer's two synchronising flops and
* its parked counter put the first track phase on the third clock edge after that.
.param release={0.9u}
.param first={release+3*cycle}

* supply ramp, 0 to vdd in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0

* sample clock
* Low (hold) from power-up until the first track phase, then 25 ns of track each conversion.
* The inverter input follows the supply, so sample stays low while the supply ramps.
vphase phase vss pulse(0 1 {first} 0.2n 0.2n {1.5*cycle} {period})
bclock clock_in vss v=v(vdd)*(1-v(phase))
xclock sample clock_in vdd vss sg13g2_inv_1

* inputs near both rails through 50 ohm, present from power-up
vinput_p source_p vss {vref-0.02}
vinput_n source_n vss 0.02
rsource_p source_p vinp 50
rsource_n source_n vinn 50

xsampler vinp vinn topp topn sample vdd vss sampler

* DAC stand-in, comparator input and wires
xarray_p topp vss cap_cmim w=54u l=54u
xarray_n topn vss cap_cmim w=54u l=54u
cwire_p topp vss 30f
cwire_n topn vss 30f

.csparam half_supply={vdd/2}

.control
save v(vdd) v(sample) v(vinp) v(vinn) v(xsampler.gate_p) v(xsampler.gate_n)
tran 0.1n 3.6u

* sample against half the instantaneous supply, once the supply is past half its value
let sample_level = v(sample)-0.5*v(vdd)
let powered = -1
meas tran powered when v(vdd)=$&half_supply rise=1
if powered < 0
  echo "error: the supply never reached half its value"
  quit 1
end
let drive_p = vector(6)
let drive_n = vector(6)
let index = 0
let missing = 0

* gate drive at the end of each track phase
* Gate minus input pin, 0.5 ns before sample falls, as a fraction of the supply at that
* instant, on each side. Track phase 1 is the first one after reset.
foreach k 1 2 3 4 5 6
  let track_end = -1
  meas tran track_end when sample_level=0 fall=$k td=$&powered
  if track_end < powered
    echo "error: end of track phase $k not found"
    let missing = missing+1
    let track_end = powered
  end
  let probe = track_end-0.5n
  let gate_p = 1e3
  let gate_n = 1e3
  let input_p = 1e3
  let input_n = 1e3
  let supply = 1e3
  meas tran gate_p find v(xsampler.gate_p) at=$&probe
  meas tran gate_n find v(xsampler.gate_n) at=$&probe
  meas tran input_p find v(vinp) at=$&probe
  meas tran input_n find v(vinn) at=$&probe
  meas tran supply find v(vdd) at=$&probe
  if gate_p > 100 | gate_n > 100 | input_p > 100 | input_n > 100 | supply > 100
    echo "error: gate drive of track phase $k not measured"
    let missing = missing+1
    let supply = 1
  end
  let ratio_p = (gate_p-input_p)/supply
  let ratio_n = (gate_n-input_n)/supply
  let drive_p[index] = ratio_p
  let drive_n[index] = ratio_n
  let index = index+1
  echo "track phase $k at $&probe s: supply $&supply V, drive p $&ratio_p, n $&ratio_n of the supply"
end

if missing > 0
  quit 1
end

* A bootstrapped gate drives with most of the supply on both sides. Without the bootstrap
* the p side, 20 mV under vref, would have almost no drive at all.
let settled_p = drive_p[5]
let settled_n = drive_n[5]
if settled_p < 0.6 | settled_n < 0.6
  echo "error: drive in track phase 6 is not boosted"
  quit 1
end

* boost_cycles is the last track phase among 1 to 5 whose drive on either side is more
* than 5 % away from its drive in phase 6, or 0 when the first phase already has full drive.
* A drive 5 % short raises the switch resistance by roughly a tenth, judged from the overdrive,
* which the track budget can take.
let boost_cycles = 0
let index = 0
while index < 5
  if abs(drive_p[index]-settled_p) > 0.05*settled_p | abs(drive_n[index]-settled_n) > 0.05*settled_n
    let boost_cycles = index+1
  end
  let index = index+1
end
echo "boost_cycles = $&boost_cycles"
.endc

.end
