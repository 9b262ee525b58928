* Alrif node capacitor bank
.subckt capbank p m t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss cnode=4p cpar=0 cscale=1 ccm=0.3p
* cnode: differential node capacitance at code 3, parasitics included
* cpar: differential parasitics of the node outside this bank
* ccm: capacitance from each side to vss, for the common-mode loops
* r, rb: range and its complement at VDD; rk, rkb: range AND trim bit k, and its complement
.param crs = {0.0036*cnode}
.param chalf = {cscale*(0.754*cnode - cpar - ccm/2 - crs)/2}
.param cunit = {2*0.082*cnode}
.param sidehalf = {sqrt(chalf/1.5e-3)}
.param sideunit = {sqrt(cunit/1.5e-3)}
.param crangehalf = {(2*chalf + cpar + ccm/2 + crs - 0.0066*cnode)/2}
.param rangeunit = {sqrt(0.080*cnode/2/1.5e-3)}
.param wrange = {80u*cnode/7.958p}
.param wbit = {wrange*0.082/0.754}

* FIXED PART
* Two antiparallel halves, so both plates load both sides equally.
XCf1 p m cap_cmim w={sidehalf} l={sidehalf}
XCf2 m p cap_cmim w={sidehalf} l={sidehalf}

* COMMON-MODE CAPACITANCE
* Holds the CMFB crossover of a node down at code 0, where every unit is off
* and only wiring loads the common mode.
XCcp p vss cap_cmim w={sqrt(ccm/1.5e-3)} l={sqrt(ccm/1.5e-3)}
XCcm m vss cap_cmim w={sqrt(ccm/1.5e-3)} l={sqrt(ccm/1.5e-3)}

* BIT 0
XCp0a p bp0a cap_cmim w={sideunit} l={sideunit} ; 0.164 cnode per side, 0.082 cnode differential
XCm0a m bm0a cap_cmim w={sideunit} l={sideunit}
XSp0a bp0a t0 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u ; Ron C below 1 ns at the largest unit
XSm0a bm0a t0 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u

* BIT 1
XCp1a p bp1a cap_cmim w={sideunit} l={sideunit}
XCm1a m bm1a cap_cmim w={sideunit} l={sideunit}
XSp1a bp1a t1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XSm1a bm1a t1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XCp1b p bp1b cap_cmim w={sideunit} l={sideunit}
XCm1b m bm1b cap_cmim w={sideunit} l={sideunit}
XSp1b bp1b t1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XSm1b bm1b t1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u

* BIT 2
XCp2a p bp2a cap_cmim w={sideunit} l={sideunit}
XCm2a m bm2a cap_cmim w={sideunit} l={sideunit}
XSp2a bp2a t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XSm2a bm2a t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XCp2b p bp2b cap_cmim w={sideunit} l={sideunit}
XCm2b m bm2b cap_cmim w={sideunit} l={sideunit}
XSp2b bp2b t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XSm2b bm2b t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XCp2c p bp2c cap_cmim w={sideunit} l={sideunit}
XCm2c m bm2c cap_cmim w={sideunit} l={sideunit}
XSp2c bp2c t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XSm2c bm2c t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XCp2d p bp2d cap_cmim w={sideunit} l={sideunit}
XCm2d m bm2d cap_cmim w={sideunit} l={sideunit}
XSp2d bp2d t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XSm2d bm2d t2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u

* RANGE FIXED PART
* Floating, so range 1 costs half the MIM of a grounded copy. It stands for the
* fixed part and every node parasitic, so the range-1 capacitance is twice the
* range-0 one at every code. The switches sit at the node common mode (1.59 V
* at ss_hot_lowres, body effect): 80 um at C3 gives Ron C of 1.4 ns there, and
* every part scales its switch with its capacitance, so all have the same Ron C.
XRfp p r rfp vss sg13_hv_nmos w={wrange} l=0.45u ng={ceil(wrange/10u)} as={0.19u*wrange} ad={0.19u*wrange} ps={wrange + 0.8u*ceil(wrange/10u)} pd={wrange + 0.8u*ceil(wrange/10u)}
XRfm m r rfm vss sg13_hv_nmos w={wrange} l=0.45u ng={ceil(wrange/10u)} as={0.19u*wrange} ad={0.19u*wrange} ps={wrange + 0.8u*ceil(wrange/10u)} pd={wrange + 0.8u*ceil(wrange/10u)}
XCrf1 rfp rfm cap_cmim w={sqrt(crangehalf/1.5e-3)} l={sqrt(crangehalf/1.5e-3)}
XCrf2 rfm rfp cap_cmim w={sqrt(crangehalf/1.5e-3)} l={sqrt(crangehalf/1.5e-3)}

* PLATE CLAMPS
* Each plate of an open range part is held at vss, so no node floats on
* leakage alone; the operating point fails without them.
XKfp rfp rb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u ; a weak clamp left the operating point to transient fallbacks
XKfm rfm rb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XKp0 rp0 r0b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XKm0 rm0 r0b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XKp1 rp1 r1b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XKm1 rm1 r1b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XKp2 rp2 r2b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XKm2 rm2 r2b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u

* RANGE BIT 0
* One switch pair a bit, sized with its units.
XRp0 p r0 rp0 vss sg13_hv_nmos w={wbit} l=0.45u ng=1 as={0.5u*wbit} ad={0.5u*wbit} ps={wbit + 1u} pd={wbit + 1u}
XRm0 m r0 rm0 vss sg13_hv_nmos w={wbit} l=0.45u ng=1 as={0.5u*wbit} ad={0.5u*wbit} ps={wbit + 1u} pd={wbit + 1u}
XCr0a rp0 rm0 cap_cmim w={rangeunit} l={rangeunit} ; half of 0.080 cnode, a trim unit's step with its off strays
XCr0b rm0 rp0 cap_cmim w={rangeunit} l={rangeunit}

* RANGE BIT 1
XRp1 p r1 rp1 vss sg13_hv_nmos w={2*wbit} l=0.45u ng=2 as={0.19u*2*wbit} ad={0.19u*2*wbit} ps={2*wbit + 1.6u} pd={2*wbit + 1.6u}
XRm1 m r1 rm1 vss sg13_hv_nmos w={2*wbit} l=0.45u ng=2 as={0.19u*2*wbit} ad={0.19u*2*wbit} ps={2*wbit + 1.6u} pd={2*wbit + 1.6u}
XCr1a rp1 rm1 cap_cmim w={rangeunit} l={rangeunit}
XCr1b rm1 rp1 cap_cmim w={rangeunit} l={rangeunit}
XCr1c rp1 rm1 cap_cmim w={rangeunit} l={rangeunit}
XCr1d rm1 rp1 cap_cmim w={rangeunit} l={rangeunit}

* RANGE BIT 2
XRp2 p r2 rp2 vss sg13_hv_nmos w={4*wbit} l=0.45u ng=4 as={0.19u*4*wbit} ad={0.19u*4*wbit} ps={4*wbit + 3.2u} pd={4*wbit + 3.2u}
XRm2 m r2 rm2 vss sg13_hv_nmos w={4*wbit} l=0.45u ng=4 as={0.19u*4*wbit} ad={0.19u*4*wbit} ps={4*wbit + 3.2u} pd={4*wbit + 3.2u}
XCr2a rp2 rm2 cap_cmim w={rangeunit} l={rangeunit}
XCr2b rm2 rp2 cap_cmim w={rangeunit} l={rangeunit}
XCr2c rp2 rm2 cap_cmim w={rangeunit} l={rangeunit}
XCr2d rm2 rp2 cap_cmim w={rangeunit} l={rangeunit}
XCr2e rp2 rm2 cap_cmim w={rangeunit} l={rangeunit}
XCr2f rm2 rp2 cap_cmim w={rangeunit} l={rangeunit}
XCr2g rp2 rm2 cap_cmim w={rangeunit} l={rangeunit}
XCr2h rm2 rp2 cap_cmim w={rangeunit} l={rangeunit}

* WIRE LOADS
Xwp0a bp0a vss cparasitic c=3f
Xwm0a bm0a vss cparasitic c=3f
Xwp1a bp1a vss cparasitic c=3f
Xwm1a bm1a vss cparasitic c=3f
Xwp1b bp1b vss cparasitic c=3f
Xwm1b bm1b vss cparasitic c=3f
Xwp2a bp2a vss cparasitic c=3f
Xwm2a bm2a vss cparasitic c=3f
Xwp2b bp2b vss cparasitic c=3f
Xwm2b bm2b vss cparasitic c=3f
Xwp2c bp2c vss cparasitic c=3f
Xwm2c bm2c vss cparasitic c=3f
Xwp2d bp2d vss cparasitic c=3f
Xwm2d bm2d vss cparasitic c=3f
Xwt0 t0 vss cparasitic c=10f
Xwt1 t1 vss cparasitic c=15f
Xwt2 t2 vss cparasitic c=25f
Xwrfp rfp vss cparasitic c=10f
Xwrfm rfm vss cparasitic c=10f
Xwrp0 rp0 vss cparasitic c=3f
Xwrm0 rm0 vss cparasitic c=3f
Xwrp1 rp1 vss cparasitic c=5f
Xwrm1 rm1 vss cparasitic c=5f
Xwrp2 rp2 vss cparasitic c=8f
Xwrm2 rm2 vss cparasitic c=8f
Xwr r vss cparasitic c=20f
Xwr0 r0 vss cparasitic c=10f
Xwr1 r1 vss cparasitic c=15f
Xwr2 r2 vss cparasitic c=25f
Xwrb rb vss cparasitic c=5f
Xwr0b r0b vss cparasitic c=3f
Xwr1b r1b vss cparasitic c=3f
Xwr2b r2b vss cparasitic c=3f
.ends capbank
