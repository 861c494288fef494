* adc_core: sampler, capacitor DAC, its drivers and the comparator
.subckt adc_core vinp vinn vrefp vrefn vdd vss sample cmp_clk ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4
+ ctlp3 ctlp2 ctlp1 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1 injp4 injp3 injp2 injp1
+ injn4 injn3 injn2 injn1 cmp_outp cmp_outn

xsampler vinp vinn topp topn sample vdd vss sampler
xdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpi4 bpi3 bpi2 bpi1 bn9 bn8 bn7 bn6 bn5 bn4 bn3
+ bn2 bn1 bni4 bni3 bni2 bni1 vss cdac
xdrivers ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1 ctln9 ctln8 ctln7 ctln6 ctln5 ctln4
+ ctln3 ctln2 ctln1 injp4 injp3 injp2 injp1 injn4 injn3 injn2 injn1 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2
+ bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bpi4 bpi3 bpi2 bpi1 bni4 bni3 bni2 bni1 vrefp vrefn vdd
+ vss dac_drivers
xcomparator topp topn cmp_clk cmp_outp cmp_outn vdd vss comparator

* top-plate link from the array to the sampler and comparator, 60 um of Metal4 each side
cwtopp topp vss 6f
cwtopn topn vss 6f

* decisions to the sequencer's capture flops, 150 um each
cwoutp cmp_outp vss 15f
cwoutn cmp_outn vss 15f

* clocks from the sequencer, 150 um each
cwsample sample vss 15f
cwcmpclk cmp_clk vss 15f

* control bus from the sequencer to the predrivers, 100 um a line
cwctlp9 ctlp9 vss 10f
cwctlp8 ctlp8 vss 10f
cwctlp7 ctlp7 vss 10f
cwctlp6 ctlp6 vss 10f
cwctlp5 ctlp5 vss 10f
cwctlp4 ctlp4 vss 10f
cwctlp3 ctlp3 vss 10f
cwctlp2 ctlp2 vss 10f
cwctlp1 ctlp1 vss 10f
cwctln9 ctln9 vss 10f
cwctln8 ctln8 vss 10f
cwctln7 ctln7 vss 10f
cwctln6 ctln6 vss 10f
cwctln5 ctln5 vss 10f
cwctln4 ctln4 vss 10f
cwctln3 ctln3 vss 10f
cwctln2 ctln2 vss 10f
cwctln1 ctln1 vss 10f
cwinjp4 injp4 vss 10f
cwinjp3 injp3 vss 10f
cwinjp2 injp2 vss 10f
cwinjp1 injp1 vss 10f
cwinjn4 injn4 vss 10f
cwinjn3 injn3 vss 10f
cwinjn2 injn2 vss 10f
cwinjn1 injn1 vss 10f
.ends adc_core
