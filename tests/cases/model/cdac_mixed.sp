* two units a group, written for the model bench's tests
.subckt cdac topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bpi4 bpi3 bpi2 bpi1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bni4 bni3 bni2 bni1 vss
xcp9_0 topp bp9 cap_cmim w=2.34u l=2.34u
xcp9_1 topp bp9 cap_cmim w=2.34u l=2.34u
xcp9_2 topp bp9 cap_cmim w=2.34u l=2.34u
xcp9_3 topp bp9 cap_cmim w=2.34u l=2.34u
xcp8_0 topp bp8 cap_cmim w=2.34u l=2.34u
xcp8_1 topp bp8 cap_cmim w=2.34u l=2.34u
xcp7_0 topp bp7 cap_cmim w=2.34u l=2.34u
xcp6_0 topp bp6 cap_cmim w=2.34u l=2.34u
xcp5_0 topp bp5 cap_cmim w=2.34u l=2.34u
xcp4_0 topp bp4 cap_cmim w=2.34u l=2.34u
xcp3_0 topp bp3 cap_cmim w=2.34u l=2.34u
xcp2_0 topp bp2 cap_cmim w=2.34u l=2.34u
xcp1_0 topp bp1 cap_cmim w=2.34u l=2.34u
xcpi4_0 topp bpi4 cap_cmim w=1.145u l=1.145u
xcpi3_0 topp bpi3 cap_cmim w=1.145u l=1.145u
xcpi2_0 topp bpi2 cap_cmim w=1.145u l=1.145u
xcpi1_0 topp bpi1 cap_cmim w=1.145u l=1.145u
xcn9_0 topn bn9 cap_cmim w=2.34u l=2.34u
xcn9_1 topn bn9 cap_cmim w=2.34u l=2.34u
xcn9_2 topn bn9 cap_cmim w=2.34u l=2.34u
xcn9_3 topn bn9 cap_cmim w=2.34u l=2.34u
xcn8_0 topn bn8 cap_cmim w=2.34u l=2.34u
xcn8_1 topn bn8 cap_cmim w=2.0u l=2.0u
xcn7_0 topn bn7 cap_cmim w=2.34u l=2.34u
xcn6_0 topn bn6 cap_cmim w=2.34u l=2.34u
xcn5_0 topn bn5 cap_cmim w=2.34u l=2.34u
xcn4_0 topn bn4 cap_cmim w=2.34u l=2.34u
xcn3_0 topn bn3 cap_cmim w=2.34u l=2.34u
xcn2_0 topn bn2 cap_cmim w=2.34u l=2.34u
xcn1_0 topn bn1 cap_cmim w=2.34u l=2.34u
xcni4_0 topn bni4 cap_cmim w=1.145u l=1.145u
xcni3_0 topn bni3 cap_cmim w=1.145u l=1.145u
xcni2_0 topn bni2 cap_cmim w=1.145u l=1.145u
xcni1_0 topn bni1 cap_cmim w=1.145u l=1.145u
.ends cdac
