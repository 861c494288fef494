* bootstrapped top-plate sampler, sample high = track
.subckt sampler vinp vinn topp topn sample vdd vss

* clock buffer
* sample_bar opens the switches, sample_buf follows one stage later, and sample_late_bar
* comes about 0.4 ns after that through a long-channel stage. The boot capacitor bottom
* stays grounded until the gate has risen, because the bootstrap loop floats until the
* follow device takes over and the rising gate would otherwise push the bottom plate
* well below vss.

* first stage drives the four gate pulldowns
xbuffer_n1 sample_bar sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuffer_p1 sample_bar sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pass-gate control, light load
xbuffer_n2 sample_buf sample_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffer_p2 sample_buf sample_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ground delay, the 1 um stage holds the ground about 0.4 ns past the gate rise
xbuffer_n3 delay_bar sample_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffer_p3 delay_bar sample_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuffer_n4 delay delay_bar vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffer_p4 delay delay_bar vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuffer_n5 sample_late_bar delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffer_p5 sample_late_bar delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clock wires to both sides, about 30 um each
cwire_sample_bar sample_bar vss 3f
cwire_sample_buf sample_buf vss 3f
cwire_sample_late_bar sample_late_bar vss 3f

* p side

* switch, 4 um for 400 ohm at slow and vin = vref; shared middle drain on the top plate
xswitch_p topp gate_p vinp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* Copy of the n-side switch, held off, from the opposite input. Its leakage and input
* feedthrough cancel those of the other side's switch, so the held difference does not
* droop when one input sits near vss at 85 C.
xdummy_p topp vss vinn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* boot capacitor, 250 fF, ten times the gate node for about 90 % of vdd
xboot_p boot_top_p boot_bottom_p cap_cmim w=12.8u l=12.8u

* Both PMOS sit in one n-well tied to boot_top_p, which rises to vin + vdd in track.
* recharge from vdd in hold
xcharge_p vdd gate_p boot_top_p boot_top_p sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* boot top to gate, lifts about 20 fF within 0.5 ns
xpass_p gate_p pass_gate_p boot_top_p boot_top_p sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* boot bottom to input in track, to vss in hold
xfollow_p boot_bottom_p gate_p vinp vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xground_p boot_bottom_p sample_late_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pass gate control
xrelease_p pass_gate_p sample_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstart_p pass_gate_p sample_buf boot_bottom_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhold_p pass_gate_p gate_p boot_bottom_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate pulldown, 0.3 ns; the cascode keeps vdd across each device with the gate at vin + vdd
xcascode_p gate_p vdd discharge_p vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdischarge_p discharge_p sample_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* well, plate and wire estimates
cwell_p boot_top_p vss 5f
cwire_gate_p gate_p vss 1f
cwire_bottom_p boot_bottom_p vss 3f

* n side
xswitch_n topn gate_n vinn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdummy_n topn vss vinp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xboot_n boot_top_n boot_bottom_n cap_cmim w=12.8u l=12.8u
xcharge_n vdd gate_n boot_top_n boot_top_n sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_n gate_n pass_gate_n boot_top_n boot_top_n sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfollow_n boot_bottom_n gate_n vinn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xground_n boot_bottom_n sample_late_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrelease_n pass_gate_n sample_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstart_n pass_gate_n sample_buf boot_bottom_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhold_n pass_gate_n gate_n boot_bottom_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcascode_n gate_n vdd discharge_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdischarge_n discharge_n sample_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwell_n boot_top_n vss 5f
cwire_gate_n gate_n vss 1f
cwire_bottom_n boot_bottom_n vss 3f

.ends sampler
