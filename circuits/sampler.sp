* bootstrapped top-plate sampler, sample high = track
.subckt sampler vinp vinn topp topn sample vdd vss

* clock buffer
* sample_bar opens the switches, sample_buf follows one stage later, and sample_late_bar
* comes about 0.4 ns after that through a loaded stage. The boot capacitor bottom
* stays grounded until the gate has risen, because the bootstrap loop floats until the
* follow device takes over and the rising gate would otherwise push the bottom plate
* well below vss.

* first stage drives the four gate pulldowns
xbuffer_n1 sample_bar sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbuffer_p1 sample_bar sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pass-gate control, light load
xbuffer_n2 sample_buf sample_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffer_p2 sample_buf sample_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ground delay
xbuffer_n3 delay_bar sample_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffer_p3 delay_bar sample_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The delay comes from a weak stage into a 7.6 fF load rather than from long channels. A 1 um
* channel coupled its input edge into the lightly loaded delay node and swung it from -0.5 to
* 1.9 V at fast. With small gates and the load it stays within 0.14 V of the rails.
xbuffer_n4 delay delay_bar vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xbuffer_p4 delay delay_bar vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdelay_load delay vss cap_cmim w=2.2u l=2.2u
xbuffer_n5 sample_late_bar delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbuffer_p5 sample_late_bar delay vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clock wires to both sides, about 30 um each
cwire_sample_bar sample_bar vss 3f
cwire_sample_buf sample_buf vss 3f
cwire_sample_late_bar sample_late_bar vss 3f

* p side

* Switch, follow and hold devices sit in an isolated p-well on boot_bottom_p, which is the
* input in track and vss in hold. Their gates reach vin + vdd, and a well on vss would put
* that whole voltage between gate and bulk. Without body effect 3 um gives about 390 ohm at
* slow with vin near vref. Shared middle drain on the top plate.
xswitch_p topp gate_p vinp boot_bottom_p sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* Copy of the n-side switch, held off, from the opposite input. Its leakage and input
* feedthrough cancel those of the other side's switch, so the held difference does not
* droop when one input sits near vss at 85 C.
xdummy_p topp vss vinn vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* boot capacitor, 250 fF, ten times the gate node for about 90 % of vdd
xboot_p boot_top_p boot_bottom_p cap_cmim w=12.8u l=12.8u

* Both PMOS sit in one n-well tied to boot_top_p, which rises to vin + vdd in track.
* recharge from vdd in hold
xcharge_p vdd gate_p boot_top_p boot_top_p sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* boot top to gate, lifts about 20 fF within 0.5 ns
xpass_p gate_p pass_gate_p boot_top_p boot_top_p sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* boot bottom to input in track, to vss in hold
xfollow_p boot_bottom_p gate_p vinp boot_bottom_p sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xground_p boot_bottom_p sample_late_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pass gate control
xrelease_p pass_gate_p sample_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstart_p pass_gate_p sample_buf boot_bottom_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhold_p pass_gate_p gate_p boot_bottom_p boot_bottom_p sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* gate pulldown
* Two cascodes share the fall from vin + vdd, each in its own isolated p-well on its source,
* so its drain junction sees no more than its drain-source voltage. The upper one is gated
* from the boot capacitor's top plate, which stays near the gate until the gate is down, so
* it drops little, and the lower one, gated from vdd, drops about vin whatever the thresholds.
* A single cascode gated from vdd took the whole gate less vdd - Vgs, 1.73 V at ss, 1.32 V,
* -40 C.
* upper: 8 um, so the gate falls as fast near vss, where its own gate starts only vdd up
xcascode_upper_p gate_p boot_top_p pulldown_p pulldown_p sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* lower: 4 um, drain-source at most about vin
xcascode_p pulldown_p vdd discharge_p discharge_p sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* minimum length, the stack no longer needs its current held back
xdischarge_p discharge_p sample_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* well, plate and wire estimates
* isolated wells sized for the devices, taps and nBuLay enclosure
* The upper cascode's well rises to about 2 V in track, above vdd, so its NWell ring goes on
* boot_top_p, which stays above it. The ring loads the boot capacitor and costs some lift.
cwell_p boot_top_p vss 5f
xwell_p boot_bottom_p vdd vss isolbox w=10u l=6u
xcascode_well_p discharge_p vdd vss isolbox w=7u l=6u
xupper_well_p pulldown_p boot_top_p vss isolbox w=8u l=6u
cwire_gate_p gate_p vss 1f
cwire_bottom_p boot_bottom_p vss 3f

* n side
xswitch_n topn gate_n vinn boot_bottom_n sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xdummy_n topn vss vinp vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xboot_n boot_top_n boot_bottom_n cap_cmim w=12.8u l=12.8u
xcharge_n vdd gate_n boot_top_n boot_top_n sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass_n gate_n pass_gate_n boot_top_n boot_top_n sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfollow_n boot_bottom_n gate_n vinn boot_bottom_n sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xground_n boot_bottom_n sample_late_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrelease_n pass_gate_n sample_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xstart_n pass_gate_n sample_buf boot_bottom_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xhold_n pass_gate_n gate_n boot_bottom_n boot_bottom_n sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcascode_upper_n gate_n boot_top_n pulldown_n pulldown_n sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xcascode_n pulldown_n vdd discharge_n discharge_n sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xdischarge_n discharge_n sample_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cwell_n boot_top_n vss 5f
xwell_n boot_bottom_n vdd vss isolbox w=10u l=6u
xcascode_well_n discharge_n vdd vss isolbox w=7u l=6u
xupper_well_n pulldown_n boot_top_n vss isolbox w=8u l=6u
cwire_gate_n gate_n vss 1f
cwire_bottom_n boot_bottom_n vss 3f

.ends sampler
