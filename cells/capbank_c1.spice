* Alrif capacitor bank C1, typed out by layout/capbank.py from cells/capbank_sizes.spice
.subckt capbank_c1 p m t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss

* FIXED HALVES
XCf1a p m cap_cmim w=13.11u l=10u ; share of the fixed half, less the extracted strays
XCf1b p m cap_cmim w=13.11u l=10u ; share of the fixed half, less the extracted strays
XCf1c p m cap_cmim w=9.47u l=10u ; share of the fixed half, less the extracted strays
XCf1d p m cap_cmim w=9.47u l=10u ; share of the fixed half, less the extracted strays
XCf2a m p cap_cmim w=7.66u l=10u ; share of the fixed half, less the extracted strays
XCf2b m p cap_cmim w=7.66u l=10u ; share of the fixed half, less the extracted strays
XCf2c m p cap_cmim w=7.21u l=10u ; share of the fixed half, less the extracted strays
XCf2d m p cap_cmim w=7.21u l=10u ; share of the fixed half, less the extracted strays
XCf2e m p cap_cmim w=7.66u l=10u ; share of the fixed half, less the extracted strays
XCf2f m p cap_cmim w=7.66u l=10u ; share of the fixed half, less the extracted strays

* COMMON-MODE CAPACITANCE
XCcma m vss cap_cmim w=9.97u l=10u ; half of ccm
XCcmb m vss cap_cmim w=9.97u l=10u ; half of ccm
XCcpa p vss cap_cmim w=9.97u l=10u ; half of ccm
XCcpb p vss cap_cmim w=9.97u l=10u ; half of ccm

* TRIM UNITS
XCm0a m bm0 cap_cmim w=14.52u l=10u ; half of the bit-0 unit, split for the centroid
XCm0b m bm0 cap_cmim w=14.52u l=10u ; half of the bit-0 unit, split for the centroid
XCm1a m bm1 cap_cmim w=28.87u l=10u ; trim unit, 0.164 cnode with its off stray
XCm1b m bm1 cap_cmim w=28.87u l=10u ; trim unit, 0.164 cnode with its off stray
XCm2a m bm2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray
XCm2b m bm2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray
XCm2c m bm2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray
XCm2d m bm2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray
XCp0a p bp0 cap_cmim w=14.52u l=10u ; half of the bit-0 unit, split for the centroid
XCp0b p bp0 cap_cmim w=14.52u l=10u ; half of the bit-0 unit, split for the centroid
XCp1a p bp1 cap_cmim w=28.87u l=10u ; trim unit, 0.164 cnode with its off stray
XCp1b p bp1 cap_cmim w=28.87u l=10u ; trim unit, 0.164 cnode with its off stray
XCp2a p bp2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray
XCp2b p bp2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray
XCp2c p bp2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray
XCp2d p bp2 cap_cmim w=28.86u l=10u ; trim unit, 0.164 cnode with its off stray

* RANGE PARTS
XCr0a rp0 rm0 cap_cmim w=5.76u l=10u ; 1 range units of 0.04 cnode, with the step's strays
XCr0b rm0 rp0 cap_cmim w=5.76u l=10u ; antiparallel to Cr0a
XCr1a rp1 rm1 cap_cmim w=12.46u l=10u ; 2 range units of 0.04 cnode, with the step's strays
XCr1b rm1 rp1 cap_cmim w=12.46u l=10u ; antiparallel to Cr1a
XCr2a rp2 rm2 cap_cmim w=25.51u l=10u ; 4 range units of 0.04 cnode, with the step's strays
XCr2b rm2 rp2 cap_cmim w=25.51u l=10u ; antiparallel to Cr2a
XCrf1a rfp rfm cap_cmim w=9.26u l=10u ; share of the range fixed half, with the node parasitics
XCrf1b rfp rfm cap_cmim w=14.43u l=10u ; share of the range fixed half, with the node parasitics
XCrf1c rfp rfm cap_cmim w=8.72u l=10u ; share of the range fixed half, with the node parasitics
XCrf1d rfp rfm cap_cmim w=9.26u l=10u ; share of the range fixed half, with the node parasitics
XCrf1e rfp rfm cap_cmim w=15.32u l=10u ; share of the range fixed half, with the node parasitics
XCrf2a rfm rfp cap_cmim w=9.26u l=10u ; antiparallel to Crf1
XCrf2b rfm rfp cap_cmim w=14.43u l=10u ; antiparallel to Crf1
XCrf2c rfm rfp cap_cmim w=8.72u l=10u ; antiparallel to Crf1
XCrf2d rfm rfp cap_cmim w=9.26u l=10u ; antiparallel to Crf1
XCrf2e rfm rfp cap_cmim w=15.32u l=10u ; antiparallel to Crf1

* SWITCHES AND CLAMPS
XSp0 vss t0 bp0 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.38u pd=3.38u ; a 3 um finger for each unit, Ron C below 1 ns
XSp1 bp1 t1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=0.855p ad=0.855p ps=5.07u pd=5.07u ; a 3 um finger for each unit, Ron C below 1 ns
XSp2 bp2 t2 vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=1.425p ad=1.425p ps=8.45u pd=8.45u ; a 3 um finger for each unit, Ron C below 1 ns
XKpf vss rb rfp vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKp0 vss r0b rp0 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKp1 vss r1b rp1 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKp2 vss r2b rp2 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XRp0 rp0 r0 p vss sg13_hv_nmos w=2.69u l=0.45u ng=1 as=0.5111p ad=0.5111p ps=3.07u pd=3.07u ; scaled with its units, as the range fixed switch
XRp1 p r1 rp1 vss sg13_hv_nmos w=5.38u l=0.45u ng=2 as=0.7667p ad=0.7667p ps=4.605u pd=4.605u ; scaled with its units, as the range fixed switch
XRp2 p r2 rp2 vss sg13_hv_nmos w=10.76u l=0.45u ng=4 as=1.278p ad=1.278p ps=7.675u pd=7.675u ; scaled with its units, as the range fixed switch
XRfp rfp r p vss sg13_hv_nmos w=24.72u l=0.45u ng=3 as=3.131p ad=3.131p ps=17.24u pd=17.24u ; Ron C 1.4 ns at ss_hot_lowres, scaled with cnode
XSm0 vss t0 bm0 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.38u pd=3.38u ; a 3 um finger for each unit, Ron C below 1 ns
XSm1 bm1 t1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=0.855p ad=0.855p ps=5.07u pd=5.07u ; a 3 um finger for each unit, Ron C below 1 ns
XSm2 bm2 t2 vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=1.425p ad=1.425p ps=8.45u pd=8.45u ; a 3 um finger for each unit, Ron C below 1 ns
XKmf vss rb rfm vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKm0 vss r0b rm0 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKm1 vss r1b rm1 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKm2 vss r2b rm2 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XRm0 rm0 r0 m vss sg13_hv_nmos w=2.69u l=0.45u ng=1 as=0.5111p ad=0.5111p ps=3.07u pd=3.07u ; scaled with its units, as the range fixed switch
XRm1 m r1 rm1 vss sg13_hv_nmos w=5.38u l=0.45u ng=2 as=0.7667p ad=0.7667p ps=4.605u pd=4.605u ; scaled with its units, as the range fixed switch
XRm2 m r2 rm2 vss sg13_hv_nmos w=10.76u l=0.45u ng=4 as=1.278p ad=1.278p ps=7.675u pd=7.675u ; scaled with its units, as the range fixed switch
XRfm rfm r m vss sg13_hv_nmos w=24.72u l=0.45u ng=3 as=3.131p ad=3.131p ps=17.24u pd=17.24u ; Ron C 1.4 ns at ss_hot_lowres, scaled with cnode
.ends capbank_c1
