sampler start-up from a supply ramp with the sample clock running

* supply ramp, 0 to vdd in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0

* sample clock, 500 ns period, 25 ns track
* The clock runs through the ramp with a track phase at 410 ns. The next one starts 10 ns
* after the supply passes 90 %, so the boot capacitors enter it charged to a rail still
* 9 % short of its final value.
vclock clock_in vss pulse({vdd} 0 410n 0.2n 0.2n 25n 500n)
xclock sample clock_in vdd vss sg13g2_inv_1

* mid-scale inputs through 50 ohm
vinput_p source_p vss {vref/2}
vinput_n source_n vss {vref/2}
rsource_p source_p vinp 50
rsource_n source_n vinn 50

xsampler vinp vinn topp topn sample vdd vss sampler

* DAC stand-in, comparator input and wires
xarray_p topp vss cap_cmim w=54u l=54u
xarray_n topn vss cap_cmim w=54u l=54u
cwire_p topp vss 30f
cwire_n topn vss 30f

.csparam supply_90={0.9*vdd}
.csparam clock_half={vdd/2}
.csparam drive_floor={0.75*vdd}

.control
save v(vdd) v(sample) v(vinp) v(vinn) v(xsampler.gate_p) v(xsampler.gate_n)
tran 0.1n 3.5u

* supply at 90 %
let ramp_done = -1
meas tran ramp_done when v(vdd)=$&supply_90 rise=1
if ramp_done < 0
  echo "startup: supply never reached 90 %"
  quit 1
end

* gate drive at the end of each track phase
* Period k is the k-th track phase that ends after the supply passes 90 %. Its drive is
* gate minus input pin, 0.5 ns before sample falls through vdd/2, on each side.
let drive_p = vector(6)
let drive_n = vector(6)
let index = 0
foreach k 1 2 3 4 5 6
  let track_end = -1
  meas tran track_end when v(sample)=$&clock_half fall=$k td=$&ramp_done
  if track_end < 0
    echo "startup: track phase $k not found"
    quit 1
  end
  let probe = track_end-0.5n
  let gate_p = -1
  let gate_n = -1
  let input_p = -1
  let input_n = -1
  meas tran gate_p find v(xsampler.gate_p) at=$&probe
  meas tran gate_n find v(xsampler.gate_n) at=$&probe
  meas tran input_p find v(vinp) at=$&probe
  meas tran input_n find v(vinn) at=$&probe
  if gate_p < 0 | gate_n < 0 | input_p < 0 | input_n < 0
    echo "startup: gate drive of track phase $k not measured"
    quit 1
  end
  let period_p = gate_p-input_p
  let period_n = gate_n-input_n
  let drive_p[index] = period_p
  let drive_n[index] = period_n
  let index = index+1
  echo "period $k gate drive p $&period_p V, n $&period_n V"
end

* count of periods short of full drive
* boost_cycles is the last period among 1 to 5 whose drive on either side is more than
* 5 % away from that side's drive in period 6, or 0 when period 1 is already within.
let settled_p = drive_p[5]
let settled_n = drive_n[5]

* An unboosted gate tied to vdd would give only vdd - vref/2, so a settled drive
* under 3/4 of vdd means the bootstrap never started and the count is void.
if settled_p < drive_floor | settled_n < drive_floor
  echo "startup: gate drive in period 6 is not boosted"
  quit 1
end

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
