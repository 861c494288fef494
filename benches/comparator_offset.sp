comparator offset over the common-mode trajectory

* supply and clock
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 1n 50p 50p 8.283n 16.667n)
xclockdriver clk clocksource vdd 0 sg13g2_inv_1

* inputs through 50 ohm onto the DAC top plates
vinp sourcep 0 dc {vref/2}
vinn sourcen 0 dc {vref/2}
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
.csparam final={vref/2+vref/6}

.control
save v(outp) v(outn)

* search state lives in the constant plot, so it survives each transient
let commons = vector(3)
let commons[0] = $&start
let commons[1] = $&highest
let commons[2] = $&final
let trips = vector(3)
let common = 0
let low = 0
let high = 0
let middle = 0
let levelp = 0
let leveln = 0
let decision = 0
let moved_low = 0
let moved_high = 0
let broken = 0
let count = 0
let which = 0

* bisection of the trip point at each common mode
while which < 3
  let common = commons[which]
* The bracket is off centre so that no firing sees exactly zero input, where a nominal latch can stay balanced.
  let low = -0.0999
  let high = 0.1001
  let firings = 15
* The later common modes move the trip point by a few mV at most, so their search starts around the first.
  if which > 0
    let low = trips[0] - 0.00999
    let high = trips[0] + 0.01001
    let firings = 11
  end
  let moved_low = 0
  let moved_high = 0
  let count = 0
  while count < firings
    let middle = (low + high)/2
    let levelp = common + middle/2
    let leveln = common - middle/2
    alter vinp dc = $&levelp
    alter vinn dc = $&leveln
    tran 100p 9.3n
    let decision = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
    * A firing within 1 mV of the trip point may still be balanced when the outputs are read. It then
    * counts by the sign it shows, which moves the trip point by less than the bracket. Further out it
    * is a fault.
    if abs(decision) < $&supply/2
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
  let trips[which] = (low + high)/2
  let which = which + 1
end

* figures
if broken = 0
  let offset = trips[0]*1e3
  let shift_highest = (trips[1] - trips[0])*1e3
  let shift_final = (trips[2] - trips[0])*1e3
  echo "offset_mv = $&offset"
  echo "shift_highest_mv = $&shift_highest"
  echo "shift_final_mv = $&shift_final"
else
  echo "Error: a firing left the outputs undecided, or a trip point lies outside its bracket"
end
.endc
.end
