injection steps of adc_core against k quarter units, LSB from a weight run in the same transient

.include ../circuits/adc_core.sp

* supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vrefp_source vrefp_source 0 {vref}
rrefp vrefp_source vrefp 10
vrefn_source vrefn_source 0 0
rrefn vrefn_source vrefn 10

* mid-scale inputs through 50 ohm
vinp_source vinp_source 0 {vref/2}
rinp vinp_source vinp 50
vinn_source vinn_source 0 {vref/2}
rinn vinn_source vinn 50

* sampler tracks until 60 ns, comparator held in reset
vsample sample_logic 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
xsample_buffer sample sample_logic vlogic 0 sg13g2_buf_1
xcmp_clk_buffer cmp_clk 0 vlogic 0 sg13g2_buf_1

* Injection codes +1 to +4, then -1 to -4, each from the start state: code i of the eight is applied
* at 100 + 50 i ns and released 25 ns later. +k takes n units 1 to k to vrefn, -k the p units.
* From 540 ns the weight run steps one group of both sides every 40 ns, bit 9 first and injection
* unit 1 last, and leaves it there.
vinjn1 injn1_logic 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd}
+ 200n {vdd} 200.1n 0 225n 0 225.1n {vdd} 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 1020n {vdd} 1020.1n 0)
vinjn2 injn2_logic 0 pwl(0 {vdd} 150n {vdd} 150.1n 0 175n 0 175.1n {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd}
+ 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 980n {vdd} 980.1n 0)
vinjn3 injn3_logic 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 225n 0 225.1n {vdd} 250n {vdd} 250.1n 0 275n 0 275.1n {vdd}
+ 940n {vdd} 940.1n 0)
vinjn4 injn4_logic 0 pwl(0 {vdd} 250n {vdd} 250.1n 0 275n 0 275.1n {vdd} 900n {vdd} 900.1n 0)
vinjp1 injp1_logic 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 325n 0 325.1n {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd}
+ 400n {vdd} 400.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0 475n 0 475.1n {vdd} 1020n {vdd} 1020.1n 0)
vinjp2 injp2_logic 0 pwl(0 {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 425n 0 425.1n {vdd}
+ 450n {vdd} 450.1n 0 475n 0 475.1n {vdd} 980n {vdd} 980.1n 0)
vinjp3 injp3_logic 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0 475n 0 475.1n {vdd}
+ 940n {vdd} 940.1n 0)
vinjp4 injp4_logic 0 pwl(0 {vdd} 450n {vdd} 450.1n 0 475n 0 475.1n {vdd} 900n {vdd} 900.1n 0)

* bits, up bits from vrefn and down bits from vrefp
vbit9 bit9_logic 0 pwl(0 0 540n 0 540.1n {vdd})
vbit8 bit8_logic 0 pwl(0 {vdd} 580n {vdd} 580.1n 0)
vbit7 bit7_logic 0 pwl(0 0 620n 0 620.1n {vdd})
vbit6 bit6_logic 0 pwl(0 {vdd} 660n {vdd} 660.1n 0)
vbit5 bit5_logic 0 pwl(0 0 700n 0 700.1n {vdd})
vbit4 bit4_logic 0 pwl(0 {vdd} 740n {vdd} 740.1n 0)
vbit3 bit3_logic 0 pwl(0 0 780n 0 780.1n {vdd})
vbit2 bit2_logic 0 pwl(0 {vdd} 820n {vdd} 820.1n 0)
vbit1 bit1_logic 0 pwl(0 0 860n 0 860.1n {vdd})

* kit buffers on the logic supply, one a control line
xctlp9 ctlp9 bit9_logic vlogic 0 sg13g2_buf_1
xctlp8 ctlp8 bit8_logic vlogic 0 sg13g2_buf_1
xctlp7 ctlp7 bit7_logic vlogic 0 sg13g2_buf_1
xctlp6 ctlp6 bit6_logic vlogic 0 sg13g2_buf_1
xctlp5 ctlp5 bit5_logic vlogic 0 sg13g2_buf_1
xctlp4 ctlp4 bit4_logic vlogic 0 sg13g2_buf_1
xctlp3 ctlp3 bit3_logic vlogic 0 sg13g2_buf_1
xctlp2 ctlp2 bit2_logic vlogic 0 sg13g2_buf_1
xctlp1 ctlp1 bit1_logic vlogic 0 sg13g2_buf_1
xctln9 ctln9 bit9_logic vlogic 0 sg13g2_buf_1
xctln8 ctln8 bit8_logic vlogic 0 sg13g2_buf_1
xctln7 ctln7 bit7_logic vlogic 0 sg13g2_buf_1
xctln6 ctln6 bit6_logic vlogic 0 sg13g2_buf_1
xctln5 ctln5 bit5_logic vlogic 0 sg13g2_buf_1
xctln4 ctln4 bit4_logic vlogic 0 sg13g2_buf_1
xctln3 ctln3 bit3_logic vlogic 0 sg13g2_buf_1
xctln2 ctln2 bit2_logic vlogic 0 sg13g2_buf_1
xctln1 ctln1 bit1_logic vlogic 0 sg13g2_buf_1
xinjp4 injp4 injp4_logic vlogic 0 sg13g2_buf_1
xinjp3 injp3 injp3_logic vlogic 0 sg13g2_buf_1
xinjp2 injp2 injp2_logic vlogic 0 sg13g2_buf_1
xinjp1 injp1 injp1_logic vlogic 0 sg13g2_buf_1
xinjn4 injn4 injn4_logic vlogic 0 sg13g2_buf_1
xinjn3 injn3 injn3_logic vlogic 0 sg13g2_buf_1
xinjn2 injn2 injn2_logic vlogic 0 sg13g2_buf_1
xinjn1 injn1 injn1_logic vlogic 0 sg13g2_buf_1

* converter core and the sequencer's capture flops, as kit inverters
xadc vinp vinn vrefp vrefn vdd 0 sample cmp_clk ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1
+ ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 injp4 injp3 injp2 injp1 injn4 injn3 injn2 injn1
+ cmp_outp cmp_outn adc_core
xload_p load_p cmp_outp vlogic 0 sg13g2_inv_1
xload_n load_n cmp_outn vlogic 0 sg13g2_inv_1

.control
save v(xadc.topp) v(xadc.topn)
tran 0.1n 1060n 0 2n

* Every find below starts from a value no top plate can take, so a find that did not run is caught.
let broken = 0
let missing = -99

* full scale of each side from the 13 group steps, read 1 ns before and 38 ns after each edge
let full_scale_p = 0
let full_scale_n = 0
let group = 0
while group < 13
  let edge = 540e-9 + 40e-9*group
  let before_at = edge - 1e-9
  let after_at = edge + 38e-9
  let before_p = missing
  let before_n = missing
  let after_p = missing
  let after_n = missing
  meas tran before_p find v(xadc.topp) at=$&before_at
  meas tran before_n find v(xadc.topn) at=$&before_at
  meas tran after_p find v(xadc.topp) at=$&after_at
  meas tran after_n find v(xadc.topn) at=$&after_at
  if before_p = missing or before_n = missing or after_p = missing or after_n = missing
    let broken = 1
  end
  let full_scale_p = full_scale_p + abs(after_p - before_p)
  let full_scale_n = full_scale_n + abs(after_n - before_n)
  let group = group + 1
end
let lsb = (full_scale_p + full_scale_n)/2/512

* each code against k quarter LSB, read 1 ns before and 20 ns after its edge
let worst = 0
let plus_four = 0
let minus_four = 0
let slot = 0
while slot < 8
  if slot < 4
    let code = slot + 1
  else
    let code = 3 - slot
  end
  let edge = 100e-9 + 50e-9*slot
  let before_at = edge - 1e-9
  let after_at = edge + 20e-9
  let before_p = missing
  let before_n = missing
  let after_p = missing
  let after_n = missing
  meas tran before_p find v(xadc.topp) at=$&before_at
  meas tran before_n find v(xadc.topn) at=$&before_at
  meas tran after_p find v(xadc.topp) at=$&after_at
  meas tran after_n find v(xadc.topn) at=$&after_at
  if before_p = missing or before_n = missing or after_p = missing or after_n = missing
    let broken = 1
  end
  let change = ((after_p - after_n) - (before_p - before_n))/lsb
  let deviation = change - code/4
  echo "code $&code steps the top plates by $&change LSB"
  if abs(deviation) > worst
    let worst = abs(deviation)
  end
  if code = 4
    let plus_four = change
  end
  if code = -4
    let minus_four = change
  end
  let slot = slot + 1
end

* figures
if broken = 0
  let lsb_mv = lsb*1e3
  echo "error_lsb = $&worst"
  echo "plus_four_lsb = $&plus_four"
  echo "minus_four_lsb = $&minus_four"
  echo "lsb_mv = $&lsb_mv"
else
  echo "Error: a top-plate reading did not run"
end
.endc
.end
