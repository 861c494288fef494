* Bottom-plate drivers of the capacitor DAC

* All devices at L = 0.13u. Ron at ss, 1.08 V, -40 C is 924 ohm um (nmos) and
* 2540 ohm um (pmos), so every pmos is 2.5 times its nmos for equal edges.
* Final stages scale with their group, which keeps R times C equal across the
* array, and stop at the smallest useful width below bit 5.

* bit 9, 256 Cu
.subckt dac_driver_256 in out vrefp vrefn vdd vss
* minimum load on the sequencer gate
xmp1 n1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn1 n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* taper of about 3 a stage
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.109p as=0.109p pd=1.32u ps=1.32u
xmp3 n3 n2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmn3 n3 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 254 ohm up and 231 ohm down at slow, for an MSB loop near 600 ohm
xmp4 out n3 vrefp vrefp sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
xmn4 out n3 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
.ends dac_driver_256

* bit 8, 128 Cu
.subckt dac_driver_128 in out vrefp vrefn vdd vss
* fanout of 4 into the final stage
xmp1 n1 in vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* half of bit 9
xmp2 out n1 vrefp vrefp sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
xmn2 out n1 vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends dac_driver_128

* bit 7, 64 Cu
.subckt dac_driver_64 in out vrefp vrefn vdd vss
* fanout of 4 into the final stage
xmp1 n1 in vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
xmn1 n1 in vss vss sg13_lv_nmos w=0.26u l=0.13u ng=1 ad=0.088p as=0.088p pd=1.2u ps=1.2u

* quarter of bit 9
xmp2 out n1 vrefp vrefp sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmn2 out n1 vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends dac_driver_64

* bit 6, 32 Cu
.subckt dac_driver_32 in out vrefp vrefn vdd vss
* minimum predriver
xmp1 n1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn1 n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* eighth of bit 9
xmp2 out n1 vrefp vrefp sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
xmn2 out n1 vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends dac_driver_32

* bit 5, 16 Cu
.subckt dac_driver_16 in out vrefp vrefn vdd vss
* minimum predriver
xmp1 n1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn1 n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sixteenth of bit 9
xmp2 out n1 vrefp vrefp sg13_lv_pmos w=0.64u l=0.13u ng=1 ad=0.218p as=0.218p pd=1.96u ps=1.96u
xmn2 out n1 vrefn vss sg13_lv_nmos w=0.26u l=0.13u ng=1 ad=0.088p as=0.088p pd=1.2u ps=1.2u
.ends dac_driver_16

* bits 4 to 1 and the injection units
.subckt dac_driver_small in out vrefp vrefn vdd vss
* minimum predriver
xmp1 n1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn1 n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* 8.5 kohm up into 8 Cu is 0.7 ns, well inside a trial
xmp2 out n1 vrefp vrefp sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmn2 out n1 vrefn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends dac_driver_small

.subckt dac_drivers ctlp9 ctlp8 ctlp7 ctlp6 ctlp5 ctlp4 ctlp3 ctlp2 ctlp1
+ ctln9 ctln8 ctln7 ctln6 ctln5 ctln4 ctln3 ctln2 ctln1
+ injp4 injp3 injp2 injp1 injn4 injn3 injn2 injn1
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1
+ bpi4 bpi3 bpi2 bpi1 bni4 bni3 bni2 bni1 vrefp vrefn vdd vss

* p side
xdp9 ctlp9 bp9 vrefp vrefn vdd vss dac_driver_256
xdp8 ctlp8 bp8 vrefp vrefn vdd vss dac_driver_128
xdp7 ctlp7 bp7 vrefp vrefn vdd vss dac_driver_64
xdp6 ctlp6 bp6 vrefp vrefn vdd vss dac_driver_32
xdp5 ctlp5 bp5 vrefp vrefn vdd vss dac_driver_16
xdp4 ctlp4 bp4 vrefp vrefn vdd vss dac_driver_small
xdp3 ctlp3 bp3 vrefp vrefn vdd vss dac_driver_small
xdp2 ctlp2 bp2 vrefp vrefn vdd vss dac_driver_small
xdp1 ctlp1 bp1 vrefp vrefn vdd vss dac_driver_small
xdpi4 injp4 bpi4 vrefp vrefn vdd vss dac_driver_small
xdpi3 injp3 bpi3 vrefp vrefn vdd vss dac_driver_small
xdpi2 injp2 bpi2 vrefp vrefn vdd vss dac_driver_small
xdpi1 injp1 bpi1 vrefp vrefn vdd vss dac_driver_small

* n side
xdn9 ctln9 bn9 vrefp vrefn vdd vss dac_driver_256
xdn8 ctln8 bn8 vrefp vrefn vdd vss dac_driver_128
xdn7 ctln7 bn7 vrefp vrefn vdd vss dac_driver_64
xdn6 ctln6 bn6 vrefp vrefn vdd vss dac_driver_32
xdn5 ctln5 bn5 vrefp vrefn vdd vss dac_driver_16
xdn4 ctln4 bn4 vrefp vrefn vdd vss dac_driver_small
xdn3 ctln3 bn3 vrefp vrefn vdd vss dac_driver_small
xdn2 ctln2 bn2 vrefp vrefn vdd vss dac_driver_small
xdn1 ctln1 bn1 vrefp vrefn vdd vss dac_driver_small
xdni4 injn4 bni4 vrefp vrefn vdd vss dac_driver_small
xdni3 injn3 bni3 vrefp vrefn vdd vss dac_driver_small
xdni2 injn2 bni2 vrefp vrefn vdd vss dac_driver_small
xdni1 injn1 bni1 vrefp vrefn vdd vss dac_driver_small

* reference rails, 200 um of Metal5 along the driver row
cw_vrefp vrefp vss 14f
cw_vrefn vrefn vss 14f
.ends dac_drivers
