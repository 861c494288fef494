* Double-tail dynamic comparator with a set-reset output latch
.subckt comparator inp inn clk outp outn vdd vss

* clock buffer
xclkbn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the second tail and the next inverter, about 4 fF
xclkbp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the NMOS for equal edges
xclken clke clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives the tail switch and both resets, about 2 fF
xclkep clke clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; edges well under 100 ps

* bias
* A long PMOS into a diode sets the reference, mirrored four times into the tail.
xbiasload biasn vss vdd vdd sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; in triode, 1.5 uA at slow and 2.3 uA at fast, half the spread of a resistor from vdd, so slow keeps its speed and fast runs on less current, which lowers its offset shift
xbiasdiode biasn biasn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reference of the tail mirror, same length
xbiascap vss biasn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; about 50 fF, holds biasn against the tail drain's step, which otherwise moves the tail current with the common mode

* first stage
xtail tail biasn vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; current source, four times the diode, keeps the pair current as the common mode climbs
xswitch common clke tail vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a few mV in series with the tail
xbleed common vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; keeps the common source near its operating point in reset for a quick start
xgatep inp gatep vss rhigh w=0.5u l=30u ; about 100 kohm, its RC with the gate near the integration time adds thermal noise for the estimator's dither
xgaten inn gaten vss rhigh w=0.5u l=30u ; matched to xgatep
xinp drainp gatep common vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.5 um2 for the gate resistor's noise, wide so that the pair stays near weak inversion and its gain holds the second stage's offset
xinn drainn gaten common vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matched to xinp

xcasp firstp vdd drainp vss sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; hides the pair drain from the integrating node; long, so its mismatch barely moves the pair's drain as the common mode climbs
xcasn firstn vdd drainn vss sg13_lv_nmos w=1.5u l=0.26u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; matched to xcasp
xresp firstp clke vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, little charge kick onto a 3 fF node
xresn firstn clke vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; matched to xresp

* second stage
xtop top clkb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; wide, so the latch PMOS set the second stage's current and the takeover level stays high at fast
xlatchpp latchp latchn top vdd sg13_lv_pmos w=2u l=0.39u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; with the wide xtop it keeps the takeover level near 0.74 V at fast, and a longer or narrower device lowers that level and the offset shift grows
xlatchpn latchn latchp top vdd sg13_lv_pmos w=2u l=0.39u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matched to xlatchpp
xlatchnp latchp latchn vss vss sg13_lv_nmos w=0.8u l=0.18u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; regenerates the latch nodes, a little longer than minimum for its mismatch
xlatchnn latchn latchp vss vss sg13_lv_nmos w=0.8u l=0.18u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; matched to xlatchnp
xholdp latchp firstp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 0.5 um2, its threshold and width errors dominate the second stage's offset; larger ones load the integrating node and cut the noise
xholdn latchn firstn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matched to xholdp

* latch output inverters
xsetn setb latchp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; equal loads on both latch outputs whatever the held state
xsetp setb latchp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; threshold above vdd/2, so a latch still rising in common mode does not set the state
xclearn clearb latchn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; matched to xsetn
xclearp clearb latchn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; matched to xsetp

* set-reset latch
xstaten1 state setb stackset vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked pair as strong as one 0.3 um device
xstaten2 stackset stateb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; stacked pair as strong as one 0.3 um device
xstatep1 state setb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; sets the state within 100 ps
xstatep2 state stateb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; keeper half of the latch
xstatebn1 stateb clearb stackclear vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; matched to xstaten1
xstatebn2 stackclear state vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; matched to xstaten2
xstatebp1 stateb clearb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; matched to xstatep1
xstatebp2 stateb state vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; matched to xstatep2

* output drivers
xoutpn outp stateb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; flop D pin and route, about 5 fF, in under 100 ps
xoutpp outp stateb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; twice the NMOS for equal edges
xoutnn outn state vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; matched to xoutpn
xoutnp outn state vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; matched to xoutpp
.ends comparator
