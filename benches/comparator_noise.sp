comparator input-referred noise of the first stage at the firing common mode

* supply and clock
vsupply vdd 0 {vdd}
vclock clocksource 0 pulse({vdd} 0 1n 50p 50p 8.283n 16.667n)
xclockdriver clk clocksource vdd 0 sg13g2_inv_1

* free-running copy for the integration time, 1 mV above its trip point
vinp sourcep 0 dc {vref/2+vref/6+0.0005}
vinn sourcen 0 dc {vref/2+vref/6-0.0005}
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xtopp inp 0 cap_cmim w=54u l=54u
xtopn inn 0 cap_cmim w=54u l=54u
xdut inp inn clk outp outn vdd 0 comparator
xcapturep capturep outp vdd 0 sg13g2_buf_1
xcapturen capturen outn vdd 0 sg13g2_buf_1

* held copy: evaluating, first-stage outputs pinned at mid-integration
* The pinning sources carry the pair's drain currents, and the sense sources turn them into volts.
* Only inp carries the AC source, and the pair's differential current is gm times v(inp) either way, so noise referred to inp is the differential density.
xholdclock heldclk 0 vdd 0 sg13g2_inv_1
vnoisep noisesourcep 0 dc {vref/2+vref/6} ac 1
vnoisen noisesourcen 0 dc {vref/2+vref/6}
rnoisep noisesourcep heldinp 50
rnoisen noisesourcen heldinn 50
xheldtopp heldinp 0 cap_cmim w=54u l=54u
xheldtopn heldinn 0 cap_cmim w=54u l=54u
xheld heldinp heldinn heldclk heldoutp heldoutn vdd 0 comparator
xheldcapturep heldcapturep heldoutp vdd 0 sg13g2_buf_1
xheldcapturen heldcapturen heldoutn vdd 0 sg13g2_buf_1
vpinp xheld.firstp 0 dc {vdd}
vpinn xheld.firstn 0 dc {vdd}
hsensep sensep 0 vpinp 1
hsensen sensen 0 vpinn 1

* The output latch is held in a defined state through the operating point; left alone, the solver
* settles it balanced and its fall early in the run can stall the transient.
.ic v(xdut.state)=0 v(xdut.stateb)={vdd} v(xheld.state)=0 v(xheld.stateb)={vdd}

.csparam supply={vdd}

.control
save v(xdut.clke) v(xdut.firstp) v(xdut.firstn) v(xdut.latchp) v(xdut.latchn)
let half = $&supply/2
let quarter = $&supply/4
let middle = 0
let integration = 0

* integration time: evaluate clock at half swing until the latch outputs' mean reaches vdd/4
tran 10p 9.3n
let firstmean = (v(xdut.firstp) + v(xdut.firstn))/2
let latchmean = (v(xdut.latchp) + v(xdut.latchn))/2
meas tran integration_start when v(xdut.clke)=$&half rise=1
meas tran takeover when latchmean=$&quarter rise=1
let settled = integration_start + 0.3n
meas tran start_level max firstmean from=$&integration_start to=$&settled
meas tran takeover_level find firstmean at=$&takeover
* mid-integration level, halfway between the peak after the clock kick and the takeover level
let middle = (start_level + takeover_level)/2
let integration = (takeover - integration_start)*1e9
destroy all
delete all

* spectrum of the pinned drain currents from the conversion rate up
* Noise slower than the 18 firings of one conversion (3.33 MHz) is common to all of them and acts
* as offset, not as dither, so the sweep starts there. noise_sigma.py averages it over the window.
alter vpinp dc = $&middle
alter vpinn dc = $&middle
noise v(sensep, sensen) vnoisep dec 40 3.333meg 200g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
setplot const
echo "integration_ns = $&integration"
.endc
.end
