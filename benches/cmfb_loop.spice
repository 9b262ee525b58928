Alrif common-mode loop of every ladder node, broken inside the cells, code 0, both ranges
.include benches/fixture.spice
.include build/extracted/gmcell_probe.spice

* CONTROL AND BIAS
Xup_en en en_hv en_hvb vddd vdd 0 levelup
Xup_t0 trim0 t0 t0b vddd vdd 0 levelup
Xup_t1 trim1 t1 t1b vddd vdd 0 levelup
Xup_t2 trim2 t2 t2b vddd vdd 0 levelup
Xup_r range r rb vddd vdd 0 levelup
Xdown_ok ok_hv bias_ok vdd vddd 0 leveldown
Xbias en_hv en_hvb vbn vbcn vbp vbcp vcm ok_hv vdd 0 bias

* RANGE UNIT GATES
Xand_r0 r t0 r0 r0b vdd 0 andgate
Xand_r1 r t1 r1 r1b vdd 0 andgate
Xand_r2 r t2 r2 r2b vdd 0 andgate

* LOOP PROBES
* Every cell on a node has its CMFB mirror broken between the reference diode
* (refN) and the gates of the two outputs that feed the loads (gateN). One
* voltage and one current injection at the break give the loop gain by Tian's
* method.
Vloop1 gate1 ref1 dc 0 ac 0
Vloop2 gate2 ref2 dc 0 ac 0
Vloop3 gate3 ref3 dc 0 ac 0
Vloop4 gate4 ref4 dc 0 ac 0
Vloop5 gate5 ref5 dc 0 ac 0
Iloop1 0 ref1 dc 0 ac 0
Iloop2 0 ref2 dc 0 ac 0
Iloop3 0 ref3 dc 0 ac 0
Iloop4 0 ref4 dc 0 ac 0
Iloop5 0 ref5 dc 0 ac 0

* PIN PROBES
* Between the output pins of every cell on a node (c) and the node (n). No loop
* passes them, since each CMFB senses and drives the same pins. They give the
* ratio of the cells' common-mode admittance to the node's, kept as a cross-check.
Vpin1p c1p n1p dc 0 ac 0
Vpin1n c1n n1n dc 0 ac 0
Vpin2p c2p n2p dc 0 ac 0
Vpin2n c2n n2n dc 0 ac 0
Vpin3p c3p n3p dc 0 ac 0
Vpin3n c3n n3n dc 0 ac 0
Vpin4p c4p n4p dc 0 ac 0
Vpin4n c4n n4n dc 0 ac 0
Vpin5p c5p n5p dc 0 ac 0
Vpin5n c5n n5n dc 0 ac 0
Ipin1p 0 n1p dc 0 ac 0
Ipin1n 0 n1n dc 0 ac 0
Ipin2p 0 n2p dc 0 ac 0
Ipin2n 0 n2n dc 0 ac 0
Ipin3p 0 n3p dc 0 ac 0
Ipin3n 0 n3n dc 0 ac 0
Ipin4p 0 n4p dc 0 ac 0
Ipin4n 0 n4n dc 0 ac 0
Ipin5p 0 n5p dc 0 ac 0
Ipin5n 0 n5n dc 0 ac 0

* NODE 1
Xin_a inp inn c1p c1n vcm vbn vbcn vbp vbcp vdd 0 ref1 gate1 gmcell_probe
Xin_b inp inn c1p c1n vcm vbn vbcn vbp vbcp vdd 0 ref1 gate1 gmcell_probe
Xterm_1 n1n n1p c1p c1n vcm vbn vbcn vbp vbcp vdd 0 ref1 gate1 gmcell_probe
Xreturn_2a n2n n2p c1p c1n vcm vbn vbcn vbp vbcp vdd 0 ref1 gate1 gmcell_probe
Xc1 n1p n1n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_c1

* INDUCTOR NODE 2
Xsense_2a n1p n1n c2p c2n vcm vbn vbcn vbp vbcp vdd 0 ref2 gate2 gmcell_probe
Xsense_2b n3n n3p c2p c2n vcm vbn vbcn vbp vbcp vdd 0 ref2 gate2 gmcell_probe
Xcl2 n2p n2n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_cl

* NODE 3
Xreturn_2b n2p n2n c3p c3n vcm vbn vbcn vbp vbcp vdd 0 ref3 gate3 gmcell_probe
Xreturn_4a n4n n4p c3p c3n vcm vbn vbcn vbp vbcp vdd 0 ref3 gate3 gmcell_probe
Xc3 n3p n3n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_c3

* INDUCTOR NODE 4
Xsense_4a n3p n3n c4p c4n vcm vbn vbcn vbp vbcp vdd 0 ref4 gate4 gmcell_probe
Xsense_4b n5n n5p c4p c4n vcm vbn vbcn vbp vbcp vdd 0 ref4 gate4 gmcell_probe
Xcl4 n4p n4n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_cl

* NODE 5
Xreturn_4b n4p n4n c5p c5n vcm vbn vbcn vbp vbcp vdd 0 ref5 gate5 gmcell_probe
Xterm_5 n5n n5p c5p c5n vcm vbn vbcn vbp vbcp vdd 0 ref5 gate5 gmcell_probe
Xc5 n5p n5n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_c1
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

Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture code=0 powered=1

.option method=gear klu

* At code 0 every range unit line is low at both ranges. Without this hint gmin
* and source stepping failed at tt with the and gates in, and each operating
* point took 70 s of pseudo-transient instead of 5 s.
.nodeset v(r0)=0 v(r1)=0 v(r2)=0

.control
* OPERATING POINT
* Gmin stepping and source stepping first; where they fail, ngspice's
* pseudo-transient over 10 us in 100 ns steps. With a 5 us supply ramp in 10 ns
* steps the pseudo-transient ran for minutes, or stopped on a time step too
* small, once the buffer, shifters and gates were extracted. The plain Newton
* try is skipped: gmin stepping that starts from its failed end took 56 s at
* ss_cold, against 6 s from the start. Every ac below solves
* the operating point again.
optran 0 1 1 100n 10u 0

* RANGES
* The range pin is switched by the dc value of the fixture's control source.
* A reset would lose the nodeset, and the operating point that the
* pseudo-transient then gave left no loop gain at range 0.
foreach level 0 1
  alter @v.xfixture.vrangectl[dc] = $level

  foreach node 1 2 3 4 5
    * VOLTAGE INJECTION
    alter vloop{$node} acmag=1
    ac dec 20 1k 1g
    let tv = -v(ref{$node})/v(gate{$node})
    set voltageplot = $curplot
    alter vloop{$node} acmag=0

    * CURRENT INJECTION
    alter iloop{$node} acmag=1
    ac dec 20 1k 1g
    let into_gates = -i(vloop{$node})
    let into_diodes = 1 + i(vloop{$node})
    let ti = into_diodes/into_gates
    alter iloop{$node} acmag=0

    * LOOP GAIN
    let tv = {$voltageplot}.tv
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loopdb = db(loop)
    let loopphase = cph(loop)*180/pi
    let crossover = -1
    meas ac crossover when loopdb=0 fall=1
    if crossover < 0
      echo "error: the loop gain at node $node, range $level, has no crossover"
    else
      meas ac phase find loopphase at=crossover
      let margin = 180 + phase
      while margin > 180
        let margin = margin - 360
      end
      while margin <= -180
        let margin = margin + 360
      end
      let lowdb = loopdb[0]
      let lowphase = loopphase[0]
      let crossover_mhz = crossover/1e6
      echo "node $node range $level: $&lowdb dB at $&lowphase deg at 1 kHz, crossover at $&crossover_mhz MHz"
      echo "pm_deg = $&margin"
    end
  end

  * ADMITTANCE RATIO AT THE PINS
  * Kept at range 0 as a cross-check against the margins that the pins gave.
  if $level = 0
    foreach node 1 2 3 4 5
      alter vpin{$node}p acmag=1
      alter vpin{$node}n acmag=1
      ac dec 20 1k 1g
      let tv = -(v(n{$node}p) + v(n{$node}n))/(v(c{$node}p) + v(c{$node}n))
      set voltageplot = $curplot
      alter vpin{$node}p acmag=0
      alter vpin{$node}n acmag=0

      alter ipin{$node}p acmag=1
      alter ipin{$node}n acmag=1
      ac dec 20 1k 1g
      let into_cells = -(i(vpin{$node}p) + i(vpin{$node}n))
      let into_node = 2 + i(vpin{$node}p) + i(vpin{$node}n)
      let ti = into_cells/into_node
      alter ipin{$node}p acmag=0
      alter ipin{$node}n acmag=0

      let tv = {$voltageplot}.tv
      foreach injection tv ti
        let ratiodb = db($injection)
        let ratiophase = cph($injection)*180/pi
        let ratiocross = -1
        meas ac ratiocross when ratiodb=0 fall=1
        if ratiocross < 0
          echo "error: the admittance ratio $injection at node $node has no crossover"
        else
          meas ac ratiophase_at find ratiophase at=ratiocross
          let ratiomargin = 180 + ratiophase_at
          while ratiomargin > 180
            let ratiomargin = ratiomargin - 360
          end
          while ratiomargin <= -180
            let ratiomargin = ratiomargin + 360
          end
          echo "admittance_pm_deg = $&ratiomargin"
        end
      end
    end
  end
end
.endc
.end
