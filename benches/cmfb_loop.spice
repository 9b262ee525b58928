Alrif common-mode loop of every ladder node, every CMFB on the node closed, code 0
.include cells/ota.spice
.include cells/cmfb.spice
.include benches/fixture.spice
.param inj1=0 inj2=0 inj3=0 inj4=0 inj5=0

* PROBED CELL
* The gmcell with its CMFB sense brought out, so one probe breaks the sense of
* every cell on a node while their output currents still reach the node.
.subckt probedcell inp inn outp outn sensep sensen vcm vbn vbcn vbp vbcp vdd vss
Xota inp inn outp outn loadp loadn vbn vbcn vbp vbcp vdd vss ota
Xcmfb sensep sensen vcm loadp loadn vbn vdd vss cmfb
Xw1 loadp vss cparasitic c=6f
Xw2 loadn vss cparasitic c=6f
.ends probedcell

* CONTROL AND BIAS
Xup_en en en_hv en_hvb vddd vdd 0 levelup
Xup_t0 trim0 t0 t0b vddd vdd 0 levelup
Xup_t1 trim1 t1 t1b vddd vdd 0 levelup
Xup_t2 trim2 t2 t2b vddd vdd 0 levelup
Xdown_ok ok_hv bias_ok vdd vddd 0 leveldown
Xbias en_hv en_hvb vbn vbcn vbp vbcp vcm ok_hv vdd 0 bias

* CM PROBES
Vp1p s1p n1p dc 0 ac {inj1}
Vp1n s1n n1n dc 0 ac {inj1}
Vp2p s2p n2p dc 0 ac {inj2}
Vp2n s2n n2n dc 0 ac {inj2}
Vp3p s3p n3p dc 0 ac {inj3}
Vp3n s3n n3n dc 0 ac {inj3}
Vp4p s4p n4p dc 0 ac {inj4}
Vp4n s4n n4n dc 0 ac {inj4}
Vp5p s5p n5p dc 0 ac {inj5}
Vp5n s5n n5n dc 0 ac {inj5}

* NODE 1
Xin_a inp inn n1p n1n s1p s1n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xin_b inp inn n1p n1n s1p s1n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xterm_1 n1n n1p n1p n1n s1p s1n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xreturn_2a n2n n2p n1p n1n s1p s1n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xc1 n1p n1n t0 t1 t2 0 capbank cnode=2.459p cpar=0.08p

* INDUCTOR NODE 2
Xsense_2a n1p n1n n2p n2n s2p s2n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xsense_2b n3n n3p n2p n2n s2p s2n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xcl2 n2p n2n t0 t1 t2 0 capbank cnode=6.438p cpar=0.05p

* NODE 3
Xreturn_2b n2p n2n n3p n3n s3p s3n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xreturn_4a n4n n4p n3p n3n s3p s3n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xc3 n3p n3n t0 t1 t2 0 capbank cnode=7.958p cpar=0.06p

* INDUCTOR NODE 4
Xsense_4a n3p n3n n4p n4n s4p s4n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xsense_4b n5n n5p n4p n4n s4p s4n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xcl4 n4p n4n t0 t1 t2 0 capbank cnode=6.438p cpar=0.05p

* NODE 5
Xreturn_4b n4p n4n n5p n5n s5p s5n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xterm_5 n5n n5p n5p n5n s5p s5n vcm vbn vbcn vbp vbcp vdd 0 probedcell
Xc5 n5p n5n t0 t1 t2 0 capbank cnode=2.459p cpar=0.07p
Xbuffer n5p n5n outp outn vbp vdd 0 buffer

* WIRE LOADS
Xwn1p n1p 0 cparasitic c=20f
Xwn1n n1n 0 cparasitic c=20f
Xwn2p n2p 0 cparasitic c=15f
Xwn2n n2n 0 cparasitic c=15f
Xwn3p n3p 0 cparasitic c=20f
Xwn3n n3n 0 cparasitic c=20f
Xwn4p n4p 0 cparasitic c=15f
Xwn4n n4n 0 cparasitic c=15f
Xwn5p n5p 0 cparasitic c=15f
Xwn5n n5n 0 cparasitic c=15f

Xfixture inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 fixture code=0 powered=1

.option method=gear

.control
* OPERATING POINT
* Newton, gmin stepping and source stepping first; where they fail, a
* pseudo-transient with the supplies ramped over 5 us in 10 ns steps (gear), as
* the chip powers up. Each analysis starts from reset, because ngspice keeps the
* sources at the start of the ramp after a pseudo-transient.
optran 1 1 1 10n 20u 5u
foreach node 1 2 3 4 5
  alterparam inj1=0
  alterparam inj2=0
  alterparam inj3=0
  alterparam inj4=0
  alterparam inj5=0
  alterparam inj{$node}=1
  reset
  ac dec 20 1k 1g
  let loop = -(v(n{$node}p) + v(n{$node}n))/(v(s{$node}p) + v(s{$node}n))
  let loopdb = db(loop)
  let loopphase = cph(loop)*180/pi
  meas ac crossover when loopdb=0 fall=1
  meas ac phase find loopphase at=crossover
  let margin = 180 + phase
  echo "pm_node$node = $&margin"
end
.endc
.end
