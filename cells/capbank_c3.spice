* Alrif capacitor bank C3, typed out by layout/capbank.py from cells/capbank_sizes.spice
.subckt capbank_c3 p m t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss

* FIXED HALVES
XCf1a p m cap_cmim w=33.55u l=10.5u ; share of the fixed half, less the extracted strays
XCf1b p m cap_cmim w=33.55u l=10.5u ; share of the fixed half, less the extracted strays
XCf1c p m cap_cmim w=46.49u l=10.5u ; share of the fixed half, less the extracted strays
XCf1d p m cap_cmim w=46.49u l=10.5u ; share of the fixed half, less the extracted strays
XCf2a m p cap_cmim w=24.86u l=10.5u ; share of the fixed half, less the extracted strays
XCf2b m p cap_cmim w=24.86u l=10.5u ; share of the fixed half, less the extracted strays
XCf2c m p cap_cmim w=6.31u l=10.5u ; share of the fixed half, less the extracted strays
XCf2d m p cap_cmim w=6.31u l=10.5u ; share of the fixed half, less the extracted strays
XCf2e m p cap_cmim w=23.9u l=10.5u ; share of the fixed half, less the extracted strays
XCf2f m p cap_cmim w=23.9u l=10.5u ; share of the fixed half, less the extracted strays
XCf2g m p cap_cmim w=24.86u l=10.5u ; share of the fixed half, less the extracted strays
XCf2h m p cap_cmim w=24.86u l=10.5u ; share of the fixed half, less the extracted strays

* COMMON-MODE CAPACITANCE
XCcma m vss cap_cmim w=9.49u l=10.5u ; half of ccm
XCcmb m vss cap_cmim w=9.49u l=10.5u ; half of ccm
XCcpa p vss cap_cmim w=9.49u l=10.5u ; half of ccm
XCcpb p vss cap_cmim w=9.49u l=10.5u ; half of ccm

* TRIM UNITS
XCm0a m bm0 cap_cmim w=44.48u l=10.5u ; half of the bit-0 unit, split for the centroid
XCm0b m bm0 cap_cmim w=44.48u l=10.5u ; half of the bit-0 unit, split for the centroid
XCm1a m bm1 cap_cmim w=89.57u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCm1b m bm1 cap_cmim w=89.57u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCm2a m bm2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCm2b m bm2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCm2c m bm2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCm2d m bm2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCp0a p bp0 cap_cmim w=44.48u l=10.5u ; half of the bit-0 unit, split for the centroid
XCp0b p bp0 cap_cmim w=44.48u l=10.5u ; half of the bit-0 unit, split for the centroid
XCp1a p bp1 cap_cmim w=89.57u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCp1b p bp1 cap_cmim w=89.57u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCp2a p bp2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCp2b p bp2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCp2c p bp2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray
XCp2d p bp2 cap_cmim w=88.16u l=10.5u ; trim unit, 0.164 cnode with its off stray

* RANGE PARTS
XCr0a rp0 rm0 cap_cmim w=18.54u l=10.5u ; 1 range units of 0.04 cnode, with the step's strays
XCr0b rm0 rp0 cap_cmim w=18.54u l=10.5u ; antiparallel to Cr0a
XCr1a rp1 rm1 cap_cmim w=38.72u l=10.5u ; 2 range units of 0.04 cnode, with the step's strays
XCr1b rm1 rp1 cap_cmim w=38.72u l=10.5u ; antiparallel to Cr1a
XCr2a rp2 rm2 cap_cmim w=78.37u l=10.5u ; 4 range units of 0.04 cnode, with the step's strays
XCr2b rm2 rp2 cap_cmim w=78.37u l=10.5u ; antiparallel to Cr2a
XCrf1a rfp rfm cap_cmim w=26.55u l=10.5u ; share of the range fixed half, with the node parasitics
XCrf1b rfp rfm cap_cmim w=48.86u l=10.5u ; share of the range fixed half, with the node parasitics
XCrf1c rfp rfm cap_cmim w=25.52u l=10.5u ; share of the range fixed half, with the node parasitics
XCrf1d rfp rfm cap_cmim w=26.55u l=10.5u ; share of the range fixed half, with the node parasitics
XCrf1e rfp rfm cap_cmim w=50.83u l=10.5u ; share of the range fixed half, with the node parasitics
XCrf2a rfm rfp cap_cmim w=26.55u l=10.5u ; antiparallel to Crf1
XCrf2b rfm rfp cap_cmim w=48.86u l=10.5u ; antiparallel to Crf1
XCrf2c rfm rfp cap_cmim w=25.52u l=10.5u ; antiparallel to Crf1
XCrf2d rfm rfp cap_cmim w=26.55u l=10.5u ; antiparallel to Crf1
XCrf2e rfm rfp cap_cmim w=50.83u l=10.5u ; antiparallel to Crf1

* SWITCHES AND CLAMPS
XSp0 vss t0 bp0 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.38u pd=3.38u ; a 3 um finger for each unit, Ron C below 1 ns
XSp1 bp1 t1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=0.855p ad=0.855p ps=5.07u pd=5.07u ; a 3 um finger for each unit, Ron C below 1 ns
XSp2 bp2 t2 vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=1.425p ad=1.425p ps=8.45u pd=8.45u ; a 3 um finger for each unit, Ron C below 1 ns
XKpf vss rb rfp vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKp0 vss r0b rp0 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKp1 vss r1b rp1 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKp2 vss r2b rp2 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XRp0 rp0 r0 p vss sg13_hv_nmos w=8.7u l=0.45u ng=1 as=1.653p ad=1.653p ps=9.08u pd=9.08u ; scaled with its units, as the range fixed switch
XRp1 p r1 rp1 vss sg13_hv_nmos w=17.4u l=0.45u ng=2 as=2.479p ad=2.479p ps=13.62u pd=13.62u ; scaled with its units, as the range fixed switch
XRp2 p r2 rp2 vss sg13_hv_nmos w=34.8u l=0.45u ng=4 as=4.132p ad=4.132p ps=22.7u pd=22.7u ; scaled with its units, as the range fixed switch
XRfp rfp r p vss sg13_hv_nmos w=80u l=0.45u ng=8 as=8.55p ad=8.55p ps=46.71u pd=46.71u ; Ron C 1.4 ns at ss_hot_lowres, scaled with cnode
XSm0 vss t0 bm0 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.38u pd=3.38u ; a 3 um finger for each unit, Ron C below 1 ns
XSm1 bm1 t1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=0.855p ad=0.855p ps=5.07u pd=5.07u ; a 3 um finger for each unit, Ron C below 1 ns
XSm2 bm2 t2 vss vss sg13_hv_nmos w=12u l=0.45u ng=4 as=1.425p ad=1.425p ps=8.45u pd=8.45u ; a 3 um finger for each unit, Ron C below 1 ns
XKmf vss rb rfm vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKm0 vss r0b rm0 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKm1 vss r1b rm1 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XKm2 vss r2b rm2 vss sg13_hv_nmos w=4u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u ; plate clamp, strong enough for the operating point
XRm0 rm0 r0 m vss sg13_hv_nmos w=8.7u l=0.45u ng=1 as=1.653p ad=1.653p ps=9.08u pd=9.08u ; scaled with its units, as the range fixed switch
XRm1 m r1 rm1 vss sg13_hv_nmos w=17.4u l=0.45u ng=2 as=2.479p ad=2.479p ps=13.62u pd=13.62u ; scaled with its units, as the range fixed switch
XRm2 m r2 rm2 vss sg13_hv_nmos w=34.8u l=0.45u ng=4 as=4.132p ad=4.132p ps=22.7u pd=22.7u ; scaled with its units, as the range fixed switch
XRfm rfm r m vss sg13_hv_nmos w=80u l=0.45u ng=8 as=8.55p ad=8.55p ps=46.71u pd=46.71u ; Ron C 1.4 ns at ss_hot_lowres, scaled with cnode
.ends capbank_c3
