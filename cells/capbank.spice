* Alrif node capacitor bank
.subckt capbank p m t0 t1 t2 vss cnode=4p cpar=0 cscale=1 ccm=0.3p
* cnode: differential node capacitance at code 3, parasitics included
* cpar: differential parasitics of the node outside this bank
* ccm: capacitance from each side to vss, for the common-mode loops
.param chalf = {cscale*(0.754*cnode - cpar - ccm/2)/2}
.param cunit = {2*0.082*cnode}
.param sidehalf = {sqrt(chalf/1.5e-3)}
.param sideunit = {sqrt(cunit/1.5e-3)}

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
.ends capbank
