comparator decision time at 1 mV beyond the trip point

* supply and clock
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 1n 50p 50p 8.283n 16.667n)
xclockdriver clk clocksource vdd 0 sg13g2_inv_1

* inputs through 50 ohm onto the DAC top plates
vinp sourcep 0 pwl(0 {vref/2} 10n {vref/2} 10.5n {vref/2})
vinn sourcen 0 pwl(0 {vref/2} 10n {vref/2} 10.5n {vref/2})
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xtopp inp 0 cap_cmim w=54u l=54u
xtopn inn 0 cap_cmim w=54u l=54u

* comparator and its capture loads
xdut inp inn clk outp outn vdd 0 comparator
xcapturep capturep outp vdd 0 sg13g2_buf_1
xcapturen capturen outn vdd 0 sg13g2_buf_1

* The output latch is held in a defined state through the operating point; left alone, the solver
* settles it balanced and its fall early in the run can stall the transient.
.ic v(xdut.state)=0 v(xdut.stateb)={vdd}

.csparam supply={vdd}
.csparam start={vref/2}
.csparam highest={vref/2+vref/4}

.control
save v(clk) v(outp) v(outn)

* search state lives in the constant plot, so it survives each transient
let commons = vector(2)
let commons[0] = $&start
let commons[1] = $&highest
let delays = vector(4)
let holds = vector(4)
let responses = vector(4)
let half = $&supply/2
let swing = 0.9*$&supply
let common = 0
let low = 0
let high = 0
let middle = 0
let trip = 0
let first = 0
let second = 0
let third = 0
let levelp = 0
let leveln = 0
let nextp = 0
let nextn = 0
let lastp = 0
let lastn = 0
let decision = 0
let moved_low = 0
let moved_high = 0
let broken = 0
let count = 0
let which = 0

while which < 2
  let common = commons[which]

* trip point by bisection, one firing a step
* The bracket is off centre so that no firing sees exactly zero input, where a nominal latch can stay balanced.
  let low = -0.0999
  let high = 0.1001
  let firings = 15
* The second common mode moves the trip point by a few mV at most, so its search starts around the first.
  if which > 0
    let low = trip - 0.00999
    let high = trip + 0.01001
    let firings = 11
  end
  let moved_low = 0
  let moved_high = 0
  let count = 0
  while count < firings
    let middle = (low + high)/2
    let levelp = common + middle/2
    let leveln = common - middle/2
    alter @vinp[pwl] = [ 0 $&levelp 10n $&levelp 10.5n $&levelp ]
    alter @vinn[pwl] = [ 0 $&leveln 10n $&leveln 10.5n $&leveln ]
    tran 100p 9.3n
    let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    * A firing within 1 mV of the trip point may still be balanced when the outputs are read. It then
    * counts by the sign it shows, which moves the trip point by less than the bracket. Further out it
    * is a fault.
    if abs(decision) < half
      if high - low > 0.002
        let broken = 1
      end
    end
    if decision > 0
      let high = middle
      let moved_high = 1
    else
      let low = middle
      let moved_low = 1
    end
    destroy all
    let count = count + 1
  end
  if moved_low = 0
    let broken = 1
  end
  if moved_high = 0
    let broken = 1
  end
  let trip = (low + high)/2

* trip + 1 mV, after a firing 20 mV below that leaves outp low
  let first = trip - 0.02
  let second = trip + 0.001
  let third = trip - 0.1
  let levelp = common + first/2
  let leveln = common - first/2
  let nextp = common + second/2
  let nextn = common - second/2
  let lastp = common + third/2
  let lastn = common - third/2
  alter @vinp[pwl] = [ 0 $&levelp 10n $&levelp 10.5n $&nextp 27n $&nextp 27.5n $&lastp ]
  alter @vinn[pwl] = [ 0 $&leveln 10n $&leveln 10.5n $&nextn 27n $&nextn 27.5n $&lastn ]
  tran 50p 40n
  meas tran preset_rising find v(outp) at=9.2n
  meas tran held_rising find v(outp) at=25.9n
  meas tran delay_rising trig v(clk) val=$&half rise=2 targ v(outp) val=$&swing rise=1 td=12n

* The decision must outlast the capture edge, where the clock falls and the comparator resets.
* It is held until the next evaluation, 100 mV below the trip point, decides the other way; a
* strong input decides fastest, so this is the shortest hold. Timed from that evaluation's clock
* edge, it is also the fastest response of the outputs, the sequencer's least input delay.
  let capture_rising = -1
  let lost_rising = -1
  let evaluate_rising = -1
  meas tran capture_rising when v(clk)=$&half fall=2
  meas tran lost_rising when v(outp)=$&half fall=1 td=$&capture_rising
  meas tran evaluate_rising when v(clk)=$&half rise=3
  if capture_rising < 0
    let broken = 1
  end
  if lost_rising < capture_rising
    let broken = 1
  end
  if evaluate_rising < capture_rising
    let broken = 1
  end
  if lost_rising < evaluate_rising
    let broken = 1
  end
  if v(outp)[length(v(outp)) - 1] > half
    let broken = 1
  end
  let holds[2*which + 0] = lost_rising - capture_rising
  let responses[2*which + 0] = lost_rising - evaluate_rising
  if preset_rising > half
    let broken = 1
  end
  if held_rising < swing
    let broken = 1
  end
  let delays[2*which] = delay_rising
  destroy all

* trip - 1 mV, after a firing 20 mV above that leaves outn low
  let first = trip + 0.02
  let second = trip - 0.001
  let third = trip + 0.1
  let levelp = common + first/2
  let leveln = common - first/2
  let nextp = common + second/2
  let nextn = common - second/2
  let lastp = common + third/2
  let lastn = common - third/2
  alter @vinp[pwl] = [ 0 $&levelp 10n $&levelp 10.5n $&nextp 27n $&nextp 27.5n $&lastp ]
  alter @vinn[pwl] = [ 0 $&leveln 10n $&leveln 10.5n $&nextn 27n $&nextn 27.5n $&lastn ]
  tran 50p 40n
  meas tran preset_falling find v(outn) at=9.2n
  meas tran held_falling find v(outn) at=25.9n
  meas tran delay_falling trig v(clk) val=$&half rise=2 targ v(outn) val=$&swing rise=1 td=12n

* The decision must outlast the capture edge, where the clock falls and the comparator resets.
* It is held until the next evaluation, 100 mV above the trip point, decides the other way; a
* strong input decides fastest, so this is the shortest hold.
  let capture_falling = -1
  let lost_falling = -1
  let evaluate_falling = -1
  meas tran capture_falling when v(clk)=$&half fall=2
  meas tran lost_falling when v(outn)=$&half fall=1 td=$&capture_falling
  meas tran evaluate_falling when v(clk)=$&half rise=3
  if capture_falling < 0
    let broken = 1
  end
  if lost_falling < capture_falling
    let broken = 1
  end
  if evaluate_falling < capture_falling
    let broken = 1
  end
  if lost_falling < evaluate_falling
    let broken = 1
  end
  if v(outn)[length(v(outn)) - 1] > half
    let broken = 1
  end
  let holds[2*which + 1] = lost_falling - capture_falling
  let responses[2*which + 1] = lost_falling - evaluate_falling
  if preset_falling > half
    let broken = 1
  end
  if held_falling < swing
    let broken = 1
  end
  let delays[2*which + 1] = delay_falling
  destroy all

  let which = which + 1
end

* figure
if broken = 0
  let slowest = vecmax(delays)*1e9
  let shortest_hold = vecmin(holds)*1e9
  let fastest = vecmin(responses)*1e9
  echo "decision_ns = $&slowest"
  echo "hold_ns = $&shortest_hold"
  echo "response_ns = $&fastest"
else
  echo "Error: a firing decided the wrong way, left the outputs undecided, kept its decision through the next evaluation, or the trip point lies outside its bracket"
end
.endc
.end
