# Design notes

Failures met while the first circuit was brought up, with their cause and fix.

## Benches

- The first function run stopped with "timestep too small" at the en edge. The
  cause was a stand-in level shifter made of ideal switching sources, used before
  the transistor shifters existed. It was never committed. Smooth stand-ins let
  the ladder be checked, and the transistor shifters replaced them.
- The cmfb_loop bench could not find the ota and cmfb subcircuits, because
  signoff only adds the cells that a deck instantiates by name and this bench
  instantiates ota and cmfb without gmcell. The bench includes both files itself.
  When the gmcell is drawn, this bench will still use the schematic ota and cmfb,
  because an extracted cell cannot be split at its CMFB sense.
- Figures printed under names that contain a dot (the hierarchical cell name) were
  not read by signoff. The bias bench prints every tail under one name and the
  worst is picked by the measurement script.
- Vectors made with `let` in one transient plot are not visible after `reset` and
  the next `tran`. The startup bench names each by its plot (tran1, tran2).

## Common-mode loops

- At code 0 the cmfb_loop bench read 27 degrees at node n3 and 45 degrees at the
  inductor nodes, against 66 degrees at n1. With every unit switched off, the
  common mode of a node is loaded only by wiring and the cells' own drains, so the
  CMFB crossed over at about 70 MHz among the mirror and cascode poles. Node n1
  fared better because its termination cell closes a common-mode loop of its own.
  Each bank now has 0.3 pF from each side to vss, taken off its fixed part, which
  brings the crossover to about 20 MHz and the margin to about 78 degrees at tt.
- Breaking the CMFB sense at n3 leaves a positive common-mode loop through the
  inductor nodes (sense and return cells both invert the input common mode by a
  few nS, and the open node has tens of megohms), so the loop gain reads -180
  degrees at DC there. The closed loop is stable, and the margin is read at the
  unity-gain crossing as usual.

## Stimulus

- The fixture first put amp/2 on each side of the source, which made the
  differential amplitude twice what the bench asked for, so the first THD run was
  made at 600 mVpp. Each side now carries amp/4, amp being the differential
  peak-to-peak value.

## Convergence

- At ss_cold the operating point of the whole filter took over three minutes of
  gmin stepping. The bottom plates of switched-off capacitor units and the
  level shifter's divider are held only by junction leakage, which is femtoamps
  at -40 C. Every run now sets `rshunt=1e14` (10 fA per volt at every node). A
  shunt of 1e12 was faster but upset the level shifter's divider, which carries
  picoamps at ss_cold, and made levelup hold its output high with VDDD absent.

- At ss and 27 C the trim search found a dead filter at code 2 (gain -514 dB),
  and the search stopped on a corner that was not a number. The DC operating
  point had failed by gmin and source stepping, and ngspice fell back to a
  transient operating point, which took the fixture's supply and en ramps at
  time zero, 0 V, and returned the unpowered circuit. Holding the ramps at their
  final values from time zero (`powered=1`) was not enough: the fallback then
  started every node at 0 V under full supplies and stopped on a time step too
  small. The AC benches (ac_trim, psrr, noise, cmfb_loop) now set `powered=1`
  and `optran 1 1 1 10n 20u 5u`: Newton, gmin stepping and source stepping
  first, then a pseudo-transient with the supplies ramped over 5 us in 10 ns
  gear steps, as the chip powers up. Skipping gmin stepping (gminsteps=0) made
  one AC pass at ss_cold take 215 s instead of 64 s, so it stays. Because
  a filter that is off rejects all ripple and makes no noise, the psrr and noise
  benches also print the signal gain at 1 MHz at their own operating point,
  under rows of their own.
- That row caught the noise bench at -642 dB at tt on its first run. After a
  pseudo-transient, ngspice kept the sources at the start of the ramp (0 V) for
  the next analysis when that one converged by Newton without a reset, and the
  current source of the rppd check read 0 A in the operating point. Every
  analysis of the noise bench now starts from reset, and the rppd check takes
  each resistance from the noise gain through its 1e12 ohm feed instead of a
  current source.
- The ac_trim bench simulated all eight codes at the corner as well as at
  27 C, and an ss_cold run took up to 15 minutes, which held CI over its 30
  minutes. At the corner it now simulates only codes 0, 3, 7 and the chosen
  one, in a second deck that first repeats the chosen code at 27 C and stops
  if its corner differs from the search, so both decks are known to hold the
  same mismatch.

## Drawn gmcell

- The first lvs run refused the schematic because of its ideal wire loads
  (cparasitic). Once the cell is drawn, extraction replaces them, so ota, cmfb
  and gmcell lost their wire loads and stay the LVS reference.
- DRC reported TGO.e (ThickGateOx space 0.86 um) between islands 1 um apart,
  because each nmosHV draws its own marker 0.27 um around itself. One marker is
  now drawn over each row, with the PCell's own margins (0.52 um NMOS, 0.62 um
  PMOS) so that no notch is left at the row ends. Rows whose islands stand far
  apart, such as the cascodes, get one marker an island.
- The Metal1 pad of each gate contact first started below the contact, which
  gave 96 each of Cnt.h, M1.c and M1.c1. The pad now covers the contact and runs
  from 0.37 um below the active down to its track.
- Rows centred at -width/2 put the tail fingers (104/12 um) off the 5 nm grid.
  Every origin is snapped to 5 nm.
- The CMFB devices needed more fingers for their common-centroid and
  interdigitated rows: the tails went from 2 to 4 fingers, the pairs from 1 to 2
  and the PMOS diodes and mirror from 1 to 4, at the same total width. Their
  junction areas follow the shared diffusions as drawn.
- Magic writes one device per finger (100 instances). layout/merge_fingers.py
  merges parallel fingers of equal nets and length into 25 devices. On gmcell
  at tt the supply current was -87.3769 uA finger by finger and -87.3766 uA
  merged, and a 50 us transient ran in 1.57 s instead of 3.92 s.
- The first clean-clone CI run stopped at `signoff extract`, because signoff
  refuses a configuration whose `extracted` netlist does not exist yet, and
  that netlist is made from the extraction. `make extracted` now runs Magic
  from a copy of signoff/gmcell.toml without that key.
- Magic keeps each resistor body as a floating net, so the body capacitance of
  the rppd strings (about 10.5 fF each to vss) does not reach sp, ma, mb or sn
  in the extracted netlist.

## Common-mode loops at the cell pins

- The first cmfb_loop bench broke the CMFB sense inside a copy of the cell that
  it built from the schematic ota and cmfb, so the drawn cell was never judged.
  The probe now stands between the output pins of every cell on a node and the
  node, and the deck instantiates gmcell, so the extracted cell is what runs.
- Tian's combination of a voltage and a current injection at that point stays
  between -29 and -20 dB at every frequency at tt, so it has no crossover. The
  CMFB of a cell senses and drives the same pins, and no part of its loop
  passes the probe. What the probe does see is the ratio of the cells'
  common-mode admittance to the node's, whose 1 + T has the node's
  common-mode poles as zeros. The bench therefore judges that ratio from each
  injection (voltage: minus the node voltage over the pin voltage; current: the
  current into the cells over the current into the node) and prints both
  margins under pm_deg.
- The margins at tt, code 0, before and after the move:

| Node | Sense broken inside the cell | Voltage injection at the pins | Current injection at the pins |
|---|---|---|---|
| n1 | 77.5 | 87.0 | 88.2 |
| x2 | 80.1 | 86.3 | 82.8 |
| n3 | 79.9 | 86.1 | 82.6 |
| x4 | 79.5 | 85.9 | 82.7 |
| n5 | 85.4 | 89.6 | 87.8 |

  The first column is the return ratio of the CMFBs alone. The admittance ratio
  also counts the cells' own output conductance and drain capacitance on the
  driving side, which is why it reads more margin. The first column is the old
  bench at commit 8a9c7f9 on the schematic cell with its wire loads, and all three are
  `signoff sim signoff/alrif.toml cmfb_loop --corner tt`, the last two on the
  extracted cell.

## Run time

- Every AC operating point of the whole filter went through dynamic gmin
  stepping after a failed plain Newton try (`optran 1 1 1`), which took 56 s at
  ss_cold and 25 s at ff_cold. Starting gmin stepping at once (`optran 0 1 1`)
  gave the same node voltages to 1e-8 V in 6 s and 5 s.
- `alter` on a source does not keep the operating point in ngspice: every `ac`
  solves it again from scratch, so the cmfb_loop bench pays one operating point
  for each of its ten sweeps.
- The trim search used to simulate all eight codes in one deck, and a second
  deck repeated the chosen code before the corner. ac_trim.py now drives one
  ngspice process through its pipe, so the successive approximation picks each
  code from the last result, and the corner passes run in the same process with
  the same mismatch draw. The base run still simulates every code for the
  monotonic check; samples and the common-mode ends visit three codes, and only
  the base run simulates codes 0 and 7 at the corner. At tt the bench went from
  4.3 to 2.3 CPU-minutes, and at ss_cold from about 15 wall-clock minutes to 1.5.

## Trim boundary on the extracted filter

- The capacitance scale of fc_trim_boundary (1.002) was found on the schematic.
  On the extracted filter code 1 is still chosen at 1.002, but 2.135 and
  1.924 MHz at codes 0 and 1 put it well inside code 1. The boundary lies
  between 1.015 (code 1, 2.110 and 1.904 MHz) and 1.019 (code 0), and the row
  now runs at 1.016, with a second row holding the chosen code at 1.

## Extracted cell at the cold corners

- With the extracted gmcell in every position, the operating point of the
  whole filter at ss_cold failed dynamic gmin stepping, true gmin stepping and
  source stepping, and only the pseudo-transient found it, after about 9
  minutes a run. The schematic cell converged in 6 s. Taking out the floating
  nets that Magic ties down with 1e15 ohm, every capacitor, or the dummies did
  not help, so the cause is in the devices' extracted sizes and junctions, not
  in the wiring. Dynamic gmin stepping in smaller steps (`gminfactor=3` among
  the [spice] options) converges at every corner in 4 to 9 s.
- The transients of the whole filter ran four to ten times longer at the cold
  corners with the extracted cell: function took 15 minutes at ff_cold and 24 at
  ss_cold, against 3.8 minutes for the schematic. With the KLU solver
  (`.option klu`) the ff_cold run took 32 s and gave the same gain to 0.003 dB.
  Every whole-filter deck and the trim search now use KLU, except the noise
  bench, where KLU breaks .noise.
- The bias block bench took 171 s at ss_cold with the default solver and 19 s
  with KLU. It needs a 10 ns step limit, because with 20 ns the en shifter's
  latch stopped on a time step too small at ff_cold.

## Buffer and start-up at the crossings

- At ss_hot_lowres the followers put the output common mode at 2.52 V, which
  left the current sources 0.403 V at the signal peak against about 0.371 V of
  saturation voltage, and four of ten mismatch samples below 0.4 V. The
  followers went from 40 to 80 um (8 fingers), which lowers their Vsg, so the
  current sources keep 0.525 V at the peak there (0.508 V at the worst of ten
  samples) and the buffer gain is -0.066 dB instead of -0.17 dB.
- At the crossing ff_cold_highres (fast transistors, high resistors, 3.6 V,
  -40 C) the bias current is 75% of typical while the start-up pull-up is at
  its strongest, so the start node rested at 0.643 V, at the comparator's trip
  point. The vbn copy that pulls it down (XMS3) went from 0.17 to 0.25 of a
  unit, and the node now rests at 0.050 V there. The row start_clear holds it
  below 0.3 V at every CI corner. The trip point of bias_ok, estimated at 0.24
  to 0.74 of the bias current in the first cut, scales to about 0.16 to 0.49.
  That figure is scaled from the old estimate, not simulated.

## Trim search temperature

- Since the trim search drove one ngspice process, its passes at the corner ran
  at 27 C. The corner's supplies were set with alterparam and its temperature
  with `option temp`, but every pass starts with `reset`, which reads the deck
  again with the search's `.temp 27`. The ngspice log said
  `Doing analysis at TEMP = 27` after `option temp=125`, and the responses of
  ss_cold and ss_hot were the same file. The datasheet's plot script found it,
  because it checks the temperature of the last analysis against the corner.
- The fix sets `option temp` after the reset of every pass at the corner. At
  ss_hot the corner at code 3 went from 1.607 to 1.582 MHz and the trimmed
  corner from 1.921 to 1.893 MHz, and the boundary case of fc_trim_boundary
  from 1.897 to 1.865 MHz. The model bench, whose header keeps the corner's
  own `.temp`, gave 1.582 MHz there before the fix, which agrees.
- Every figure of ac_trim at ss_cold, ss_hot, ff_cold and ss_hot_lowres before
  this fix was at 27 C with the corner's supply. The trimmed gain spread of
  the mismatch record at ss_hot and ff_cold was simulated again after it.

## bias_ok against VDD

- The plan expected bias_ok to rise at about 1.6 V. On a 1 ms ramp with en high
  the supply-ramp bench sees it rise at 0.60 to 0.73 V and fall at 0.53 to
  0.66 V (tt, ss_cold, ss_hot, ff_cold, ss_hot_lowres), and a dip to 2.5 V
  leaves it high at every corner. The start-up comparator weighs a vbn copy
  against a pull-up that also weakens with VDD, so it passes as soon as the
  constant-gm loop runs at all, not when the filter has its headroom.
- We kept the comparator, because bias_ok is meant to say that the bias runs.
  The datasheet requires en_req to be held low by the chip's supply
  supervisor until VDD is within 3.0 to 3.6 V. The rows bias_ok_rise_vdd and
  bias_ok_fall_vdd hold only that bias_ok is high over the whole supply range.

## Range section of the banks

- The range section is floating: each part is two antiparallel cap_cmim halves
  between two plates, with an NMOS from each plate to its side of the node.
  The switches sit at the node common mode with VDD on the gate. A 10 um
  switch read 899 ohm at 1.59 V (ss, 125 C, body at vss) and 1525 ohm at
  1.75 V, so the fixed range part of C3 (6.0 pF) has 80 um a side: Ron C of
  2 x 112 ohm x 6.0 pF = 1.35 ns at 1.59 V. Every other part scales its switch
  with its capacitance, so all parts have the same Ron C.
- The first range section left the plates of an open part on leakage alone.
  With KLU the first operating point of the capbank bench failed gmin and
  source stepping at tt, and the later ones converged. Each plate now has a
  clamp to vss driven by the part's complement (rb, or rkb from the range
  gate). A 0.5 um clamp still sent some mismatch samples of psrr to the
  pseudo-transient (76 s against 23 s); a 4 um clamp converged by gmin
  stepping in the same sample.
- The capbank bench then read the code-0 capacitance at code 3 (6.07 pF) with
  no error. Its operating point had gone through the pseudo-transient, which
  leaves the sources at the start of its ramp, and the AC pass that followed
  without a reset ran at trim pins of 0 V. The check of the trim lines used the
  operating point, not the AC pass, so it did not see it. Every AC pass of the
  bench now starts from a reset.
- The lone middle bank of the capbank bench has no DC path, and at range 1 its
  switches joined the floating plates and node into one island whose voltage
  the solver could not find. Each side is held at vcm through 1 Mohm, and the
  0.5 uS of differential conductance is taken off the measured admittance.
- With the range section and its gates in place, dynamic gmin, true gmin and
  source stepping of the cmfb_loop deck all failed at tt, and each operating
  point took 60 to 70 s in the pseudo-transient instead of 5 s. With the range
  lines tied to the rails it converged, so the AND gates' chain of gain stages
  behind the level shifter is the cause. `.nodeset` of the three range unit
  lines at 0 V fixes it there. The capbank bench kept failing on some codes
  with the nodeset as well, so it runs each operating point through the
  pseudo-transient where gmin and source stepping fail, which costs it about
  1.5 minutes at tt and 3.5 at ss_cold, against 25 s before the range section.
- The level check of the capbank bench never fired. It took the worst line
  error as `vecmax(vector(error0, ...))`, but ngspice's `vector(n)` is the
  vector 0 to n - 1 and a comma in an expression makes a complex number, so
  the worst error read 0 V whatever the lines did. It is now an `or` of the
  seven comparisons, and a copy of the tt deck with bit 0 of the expected code
  forced to 1 printed the error at both ranges at code 0 and no figures there.
  The lines are now read at the AC pass's own operating point, from the gate
  voltages of switches in the middle bank (vgs + vsb of the PSP instance, every
  bulk on vss), so the separate `op` is gone: half the operating points, and
  the bench took 51 s at tt and 80 s at ss_cold in `signoff sim`, against 99
  and 164 s for the deck before (the model bench and the logic bench run it
  too). Every figure that both decks printed at tt was the same to the five
  digits that `signoff sim` shows.
- The range part stands for the fixed part and every node parasitic, so the
  range-1 capacitance is twice the range-0 one. The off switches add about
  0.0036 Cnode of differential stray at range 0, which is taken off the fixed
  part. A range unit of exactly 0.082 Cnode added 2.6% more than a trim unit,
  whose off strays are part of its step, so the range-1 corner ratio rose from
  2.003 at code 0 to 2.013 at code 7. The range unit is now 0.080 Cnode and the
  range fixed part 0.0066 Cnode below the range-0 total, and the capbank bench
  reads 2.000 to 2.001 at codes 0, 3 and 7 at tt and ss_cold.
- The fixture's range pin first had both edges at 1 s by default, and ngspice
  warned of PWL time points that do not increase. The second edge now
  defaults to 2 s.

## Range drive

- The first range AND gate was a NAND with an inverter behind it. The NAND
  output drives the plate clamps of a range unit and the inverter its series
  switches, so when range fell the clamp gate rose before the switch gate
  fell, and both conducted. At tt, code 3 and a 100 kHz tone, with bit 1's
  lines probed and times taken from the range shifter's output crossing
  VDD/2, the clamp passed 0.61 V (its threshold) at +0.53 ns while the switch
  gate fell below 2.19 V (where the switch stops with the node at 1.34 V) only
  at +1.70 ns. n1's common mode fell from 1.340 to 0.800 V, n3's to 0.907 V and
  the output's from 2.127 to 1.665 V, and the range_step bench read 462 mV of
  output common-mode excursion on the falling edge (341 to 584 mV over the
  corners in CI). The rising edge overlapped by 0.1 ns.
- The gate is now break-before-make. Each output is a NOR with a predriver
  and driver behind it, y from NOR(nand, yb) and yb from NOR(and, y), and each
  NOR senses the other side's driven line after its driver, not the other
  NOR's output, so the 0.8 pF of switch gates and wire on bit 2's line cannot
  hide a late edge. The NOR pull-ups are two weak PMOS in series against a
  strong pull-down, which puts the trip point near the NMOS threshold and
  delays only the rising output. The NAND always holds one NOR low, so there is
  no latch and the operating point is unique.
- After the change, at tt with the same probes, the switch gate is below
  0.61 V at +0.94 ns and the clamp passes 0.61 V at +2.80 ns when range falls,
  and the clamp is below 0.61 V at +0.93 ns and the switch gate above it at
  +3.17 ns when range rises: 2.06 and 2.24 ns of dead time. The gate alone with
  bit 2's load kept 1.2 to 3.7 ns of dead time at every process corner at -40
  and 125 C and at 3.0 and 3.6 V. n1's common mode now dips to 1.289 V and the
  output's to 2.086 V. What remains is the channel charge of the range
  switches, about 95 mV on n3, three quarters of it from the fixed range parts
  that the range shifter drives directly.
- range_step on the schematic banks and bias, every corner: excursion up and
  down 22.7 and 40.9 mV at tt, 11.1 and 28.3 mV at ss_cold, 7.4 and 23.6 mV at
  ss_hot, 42.5 and 61.2 mV at ff_cold, 7.2 and 23.3 mV at ss_hot_lowres, and
  the rows range_cm_excursion_up and range_cm_excursion_down now bound both
  at 0.15 V. ff_cold is the worst, because the switches carry the most channel
  charge at 3.6 V and cold.
- With the new gate the capbank bench's lone bank, held at vcm through
  1 Mohm, ends its pseudo-transient operating point at vcm (1.332 V at tt)
  instead of 1.107 V, so its range switches have less Vgs and
  bank_esr_range1_code7_ohm reads 15.4 instead of 14.0 ohm. No row reads that
  figure. The model's range switch time is taken from it and moves by about
  0.06 ns.

## Drawn banks

- The sizes sit in cells/capbank_sizes.spice. layout/capbank.py fits each
  piece's width to its capacitance, edges included, and types the schematic
  cells out from the same table, so the fit stays in one place. Netgen does
  read sizes that are .param expressions of an included table (a 10% change
  of one was caught on a test cell), which the bias uses.
- The first floorplan took 149000 um2 for the five banks, with the switch row
  below the array and each range fixed half in one row. The switch row now
  sits under the lowest MIM rows, which hold only Metal4 and up, and the fixed
  and range fixed halves are cut into pieces that fill every row to one width:
  114567 um2.
- DRC found TM1.b where the cmim PCell's TopMetal1 overhangs its MIM by
  0.045 um next to a top plate's drop to Metal4 (gap widened from 3.7 to
  4.3 um), and M4.d on a lone Metal4 pad between Via3 and Via4 (now 0.4 um
  square).
- Code 3 did not equal code 1 plus code 2 less code 0 on the first extraction,
  because the wires of two switched nets side by side coupled by about 40 fF,
  so one bit's step depended on another's state. A vss shield or a node track
  now lies between any two switched nets, and the trim strays are fitted to
  codes 0, 3 and 7.
- The extracted strays are taken off the fixed halves and added to each unit,
  fitted in three to four rounds of extraction and simulation of each size.
  At tt the drawn banks alone give the schematic banks' capacitance within
  0.01% at codes 0, 3 and 7 and 0.05% at range 1, and C3's code 7 over code 3
  is 1.3289. The bottom plates' and wires' capacitance to the substrate raises
  the common-mode capacitance per side at code 0 from about 0.4 pF to 0.62 pF
  (C1) and 1.13 pF (C3).
- Once drawn, the bank's schematic cells carry the fixed parts less the
  extracted strays, so they are LVS references only. Simulated as schematics
  they read low (the capbank bench gave 7.455 pF at code 3 and a code 0 over
  code 3 ratio of 0.717).

## Drawn bias

- The resistor sizes sit in cells/bias_sizes.spice, which cells/bias.spice
  includes and layout/bias.py reads. Rx is two rhigh strips and Rcm four rppd
  strips between dummies, so that they fit the cell's height.
- The extra heads of the split strips added about 420 ohm to Rcm and took vcm
  at ss_hot_lowres from 1.587 to 1.594 V, within 6 mV of its row. Each strip
  is shortened by the resistance of its extra heads, and vcm is back at
  1.587 V.
- With the resistor of the bias reference halved (the planted fault), the Rcm
  heads overlapped the tracks above the resistors and LVS failed. The tracks
  now sit above the tallest resistor.
- With the extracted bias in the filter, the startup bench ran for more than
  18 minutes in its first transient at tt and a function run for more than 10
  (about 87 and 40 s before). It did not depend on the parasitics or the
  dummies, and the same devices in another line order were fast, so KLU's
  pivot order was the cause. pivrel=0.1 in the configuration's options brings
  them to 80 and 47 s.
- The function bench then stopped with "timestep too small" during the en
  edge (2.004 to 2.005 us), on xdut.en_hv, the shifter's inb, a start-up stack
  node or a trim pin, at tt and at ff_cold with the input common mode at
  vcm - 0.1 V. It failed the same way without KLU and at pivrel 0.01 to 0.5,
  and a 1e12 ohm shunt, a 20 ns en edge, vntol 1e-5, gear of order 2 or abstol
  1e-11 each mended one case and left another failing, so the solve at that
  instant is on a knife edge rather than broken by one element. A charge
  tolerance of 1e-15 C (chgtol, against 1e-14) let all three failing runs
  through at the same run time (43 to 47 s, with the tone's gain within
  0.0002 dB of the runs that did pass); 1e-16 did too but ran about 30%
  longer. The configuration's options now carry pivrel=0.1 and chgtol=1e-15.
- With both options in the configuration, the clean-clone CI run of 8130e75
  took 161 CPU-minutes of user time, and the capbank bench at tt took 1.6
  minutes against 1.1 without them. Moving the options into the decks with an
  en edge alone (function, thd, power, range_step, startup, bias) was tried in
  CI (3bcf4bd) and stopped by hand: ac_trim and psrr runs had taken 17 to 24
  CPU-minutes each after 25 minutes, against 2 at most before, because their
  pseudo-transient operating point with the drawn bias meets the same pivot
  order as the start-up transient. The options went back into the
  configuration, and the CI time stays above the 150 CPU-minutes of the plan
  (doc/ci_time.md).

## Drawing scripts side by side

- The first clean-clone CI run with the drawn banks and bias (commit 221374b)
  met all 86 spec rows but failed its faults check: fault_circuit's build
  stopped in `make layout` with FileNotFoundError on
  /tmp/via_stack_code_pre.py. The kit's PCell library writes its preprocessed
  modules to the temp folder under fixed names and removes them after the
  import, and fault_circuit's and fault_circuit_model's builds ran their
  drawing scripts at the same time, so one removed the other's file.
  layout/primitives.py now gives each import a temp folder of its own; eight
  drawing scripts started together all passed.

## Common-mode loops broken inside the extracted cell

- The probe at the cell pins saw no loop, because each CMFB senses and drives
  the same pins. Its reading was the ratio of the cells' common-mode admittance
  to the node's, which adds phase lead at crossover. `make extracted` now also
  writes a probe copy of the merged netlist (gmcell_probe), in which the gates
  of the two mirror outputs that feed the loads are split off the reference
  diode and both nets are ports. The cmfb_loop bench joins the split ends of
  every cell on a node and reads Tian's loop gain across one probe, at code 0
  and both ranges. The admittance ratio stays as admittance_pm_deg.
- The range is changed in that bench by `alter` on the fixture's range source,
  not by alterparam and reset, because a reset dropped the nodeset and the
  operating point then came from the pseudo-transient, which gave no loop gain
  at range 0.
- Worst margin of each corner, node n1 at range 0 in every new case:

| Corner | Admittance ratio at the pins (deg) | Loop broken inside the cell (deg) |
|---|---|---|
| tt | 82.7 | 76.5 |
| ss_cold | 85.0 | 80.2 |
| ss_hot | 83.6 | 77.4 |
| ff_cold | 80.8 | 74.0 |
| ss_hot_lowres | 80.3 | 72.4 |

  The old column is the CI run of commit 7d4ae62. The new one is `signoff sim
  signoff/alrif.toml cmfb_loop` on the working tree with the range section. At
  n1 the admittance ratio read 6 to 12 deg more than the loop itself. Range 1
  reads 1.5 to 2.5 deg more than range 0, because the range switches add
  common-mode capacitance and lower the crossover.

- KLU was tried on the cmfb_loop deck to cut its 2 to 3.6 minutes a corner.
  At ff_cold every operating point failed gmin and source stepping. With the
  pseudo-transient's supply ramp of 5 us, the analyses after the first ran at
  the ramp's start and found no crossover at most nodes; with no ramp the
  margins were right (73.9 deg at n1) but the corner took 598 s against
  150 s. The deck keeps the default solver.

## Noise bench run time

- The noise bench took 21 CPU-minutes over the five corners, 11 at ss_cold.
  Almost all of it was operating points: every `reset` dropped the optran
  setting, and the next operating point tried plain Newton and then gmin
  stepping from where it failed, about 3.5 minutes each at ss_cold. The sweep
  itself costs about 2 ms a point.
- The filter's operating point is now solved once. The signal gain is taken
  from the same noise analysis (half of onoise over inoise, because the second
  source mirrors the first), and the rppd check runs last with the filter's
  supplies at 0 V. Every figure came out the same to six digits at all five
  corners (vn_uvrms 126.623 uV at tt, 116.224 at ss_cold), and the bench takes
  about 42 s of CPU time in all.

## CI time with the sampler rows

The run of e064882 took 181 CPU-minutes, and the sampler rows add about 15.
With the changes below the clean-clone run of 90561fa took 147, with the
sampler rows and every block drawn (doc/ci_time.md).
Most of a whole-filter AC run is its operating point (about 5 s of dynamic
gmin stepping at tt), and most of a transient run is its forced step limit.

- cmfb_loop solves 30 operating points a corner. With KLU it now converges at
  every corner, where before the looser pivot threshold it failed at ff_cold,
  and every margin came out the same to 0.001 deg. A corner takes 122 to 225 s
  of CPU time, and ff_cold took 191 s against 287 s with the default solver.
- psrr solved its operating point twice a run, once for the ripple and once,
  after a reset, for the signal gain. The signal gain is bounded only in the
  runs without mismatch, so it now has runs of its own (`signal = 1`), and the
  80 ripple runs solve one operating point each. The figures at tt came out
  the same to six digits.
- function forced a 10 ns step over 30 us. With 50 ns (100 points a period of
  the tone) a run takes 35 s of CPU time against 58 s, and the gain moves by
  at most 0.004 dB at any corner or input common mode.
- startup runs three transients of 34 to 36 us a corner. With a 50 ns step
  limit in place of 20 ns they take about 70 s a corner, and bias_startup
  stays within 3.3 to 4.1 us at every corner against its 20 us.
- range_step runs 75 us a corner. With a 50 ns step limit in place of 10 ns,
  ff_cold took 60 s against 103 s, the common-mode excursions came out the
  same to 0.01 mV, the gains to 0.0002 dB and the settling times within 11 ns.
- power averages 10 us of a 25 us transient. With a 50 ns step limit a run
  takes 25 to 32 s against 49 to 53 s, and the power is the same to six
  digits (5.16894 mW at tt).
- thd records four periods after 10 us. With a 20 ns step limit in place of
  5 ns a run at tt takes 35 s against 91 s, and the THD reads -65.88 dBc
  against -65.84 dBc. Linear interpolation of a 200 kHz tone on a 20 ns grid
  errs by about -82 dB of the tone, far below the -38 dBc row.
- The tail and buffer headroom rows under mismatch ran the bias bench, a
  16 us transient from power-up, 20 times at about 34 s. They now read the
  operating point of the whole filter (benches/headroom.spice), about 7 s a
  run. At ss_cold and ss_hot_lowres without mismatch the two agree to 5 uV
  (least tail 0.32837 V, buffer sources 0.83463 V at ss_cold). The rows
  without mismatch stay on the bias bench.
- The merged netlists leave out the dummies (every terminal on vdd or vss):
  three in each gmcell and two in the bias, 38 of about 630 devices in the
  filter, which carry no current and only cost model evaluations. The gmcell
  and bias configurations pass lvs and pex with them left out.
- Nodesets taken from a first operating point cut a later one from about 5 s
  to 1 s, because ngspice reads an included file again at every reset. This
  was tried on ac_trim and dropped: every trim code flips the level shifter
  latches and the gates, Newton from the old nodesets then failed on the
  gates' stacked devices, and gmin stepping from there made the passes slower.

## Open points of the first cut

- vcm reaches 1.59 V at ss_hot_lowres against the 1.6 V row.
- The output common mode of a cell sits up to 27 mV above vcm (ss_cold). This is
  the static error of the proportional CMFB.
- levelup holds its output low without VDDD, with its input at 0 V, through a
  divider of six PMOS diodes, which draws picoamps at ss_cold and about 12 nA
  at ff, 125 C and 3.6 V.
- The drawn levelup resets its output low within 22 ns of VDDD reaching zero
  at ss_cold, but 1 fF more from in to reset_bias in a test deck stopped it
  again (Drawn level shifters). A capacitor on reset_bias is the next thing to
  try.

## Isolated NMOS test cell

The buffer's NMOS follower needs its bulk on its own source, which on this
process means an sg13_hv_nmos in the isolation box. The test cell isonmos
(layout/isonmos.py, cells/isonmos.spice, signoff/isonmos.toml) holds one
follower (w 10 um in two fingers, L 0.45 um) in such a box. It is drawn as
follows:

- The box is the kit's isolbox PCell, sized by `isolation_box` at the end of
  layout/primitives.py. It draws nBuLay (32/0) under the inner p-well, an
  n-well ring 1.05 um wide with an N+ Activ ring and a ring of contacts on
  Metal1, and Recog.diode (99/31) over the ring. Only its drawn layers are
  copied into the top cell, because its Activ.pin and its "isolbox" text would
  otherwise name the ring's net in the extraction.
- The inner p-well is tied by a ptap1 0.6 um beside the device's source
  diffusion and strapped to the source track. Magic grows its p-well from each
  diffusion and closes gaps below about 0.8 um, so a tie further away would
  leave the device's bulk on a p-well island of its own.
- The ring goes to vdd through a Via1 on its top side, and a ptap strip on vss
  lies 1.5 um below the ring's outer edge. There is 1.0 um from the ring's
  inner edge to any diffusion.

Magic reads nBuLay as dnwell, and its substrate rule takes out every region
under dnwell, so the p-well inside the ring is a net of its own. It extracted
the two fingers as sg13_hv_nmos with the bulk on out, the source net, and no
device for the junctions of the ring and nBuLay to the p-well and the
substrate. The schematic is therefore the single NMOS with its bulk on its
source, and vdd and vss are ports with no device on vss. `signoff run
signoff/isonmos.toml` passed drc, lvs, pex and its row (run folder
build/signoff/isonmos, area 99.1 um2 for a 7.50 x 13.21 um cell).

The cell's row holds the follower at 50 uA with its drain and ring 1.0 V
above its source, and reads the change of Vgs as the source rises from 0.5 to
1.8 V:

| Corner | Vgs at 0.5 V (V) | Shift, isolated (mV) | Shift, bulk on vss (mV) |
|---|---|---|---|
| tt | 0.779 | 0.0 | 193.6 |
| ss_hot | 0.823 | 0.0 | 208.6 |
| ff_cold | 0.718 | 0.0 | 183.8 |

The bulk-on-vss column is a kit NMOS of the same size in the same deck. The
row bounds the isolated shift at +/-20 mV.

- The first bench held the drain at vdd, so Vds fell by 1.3 V over the sweep
  and DIBL alone moved Vgs by 28.7 mV at tt, close to any useful bound. The
  drain and the ring now follow the source, up to vdd.
- `.dc vin 0 {vdd} 5m` inside the control block was refused (parameters are
  not expanded there), and signoff then refused a deck that never used
  {vdd}. The sweep now stops at 3.6 V, and {vdd} caps the drain voltage.

## Drawn AND gate

The andgate is drawn by layout/andgate.py as two rows on the primitives'
mos_row, NMOS over a ptap strip and PMOS in one n-well over an ntap strip,
with Metal2 tracks and one Metal3 column a net. The circuit and its sizes are
those of cells/andgate.spice, which lost its wire loads; devices of equal
width share diffusion where their nets allow (the NAND stack with XM9, the
four weak NOR pull-ups in one island of L 2 um). The cell is 24.76 x 28.41 um
(703.4 um2, 64.5 fF of wiring capacitance). `signoff run
signoff/andgate.toml` passed drc, lvs, pex and both rows (run folder
build/signoff/andgate), and `make rules` reports zero on its GDS.

The cell's bench drives range with 1 ns edges and the trim bit high, with
bit 2's loads (0.8 pF on y, 0.15 pF on yb). Dead time is taken with 0.4 V as
the gate voltage below which both the switch and the clamp are off:

| Corner | Dead time, range up (ns) | Dead time, range down (ns) | Delay up / down (ns) |
|---|---|---|---|
| tt, extracted | 2.96 | 2.98 | 4.31 / 1.94 |
| ss_hot, extracted | 4.85 | 4.90 | 6.93 / 2.89 |
| ff_cold, extracted | 2.00 | 2.01 | 2.94 / 1.42 |
| tt, schematic | 1.99 | 1.27 | 2.90 / 1.76 |
| ss_hot, schematic | 3.25 | 2.10 | 4.65 / 2.62 |
| ff_cold, schematic | 1.35 | 0.86 | 1.99 / 1.30 |

The rows ask for at least 0.5 ns in both directions. The extracted gate is
slower than its schematic without wire loads, and its wiring lengthens the
dead time.

In the filter at tt, with the other drawn blocks extracted in both runs:

| Figure at tt | Extracted andgate | Schematic andgate |
|---|---|---|
| range_step cm_excursion_up_mv | 54.52 | 55.38 |
| range_step cm_excursion_down_mv | 76.40 | 76.55 |
| range_step settle_up_us / settle_down_us | 0.926 / 0.517 | 0.930 / 0.519 |
| range_step gain_up_db / gain_down_db | -0.0581 / -0.0576 | -0.0581 / -0.0576 |
| capbank c_code0_pf / c_code3_pf / c_code7_pf | 6.0622 / 8.0187 / 10.627 | 6.0629 / 8.0187 / 10.627 |
| capbank range_ratio_code0 / code3 / code7 | 2.0003 / 2.0012 / 2.0009 | 2.0001 / 2.0012 / 2.0009 |
| capbank bank_esr_range1_code7_ohm | 14.624 | 14.624 |

The schematic column comes from a copy of signoff/alrif.toml without the
andgate's cell entry, so only the gate differs between the two runs. With
`--schematic` (every drawn block on its schematic) range_step stopped with
"timestep too small" at the en edge (2.005 us, on xdut.en_hv), the knife edge
met when the bias was drawn. capbank ran, but its banks then lack the strays
that their fixed parts are sized against, so bank_step_down (0.716),
bank_step_up (1.374) and bank_range_ratio_code0 (2.075) missed there, as
expected of the schematic banks, while every capbank row was met with the
drawn blocks.

- The first drawing gave every net its own track level, 41 levels in all, and
  the cell was 24.76 x 40.41 um (1000.6 um2). It passed drc and lvs at once.
  Nets whose tracks do not overlap now share a level and each net's column
  sits over its own devices, which leaves 21 levels and 703.4 um2, and
  shortens the dead time at tt from 3.60 to 2.96 ns (range up).

## Drawn level shifters

- levelup (31.6 x 46.1 um, 1455 um2) and leveldown (9.6 x 19.6 um, 188 um2)
  are drawn by layout/levelshift.py. Each diode of levelup's reset divider has
  its bulk on its own source, so each sits in a well of its own with an ntap
  strapped to the source. Wells on different nets need 1.8 um of p-well between
  them (NW.b1), and the six 10 um diodes in three rows of two set the cell's
  width.
- With the first track order the extracted levelup did not reset without VDDD
  at ss_cold: up_off_v was 3 V against 0.3 V, with 9.9 uA of static current.
  The in_hv and inb_hv tracks were neighbours in three groups and their columns
  stood 1 um apart, which gave 5.4 fF between the latch nodes. As in_hv began
  to fall, inb_hv followed it down and XM6 held in_hv up. The tracks are now
  ordered so that in_hv and inb_hv are never neighbours (a vss or vdd track
  lies between them where their spans overlap), and their columns stand 7 um
  apart. The coupling is 1.3 fF, and at ss_cold in_hv falls at 722 ns, 22 ns
  after VDDD reaches zero.
- The reset at ss_cold has little margin. The fall of in kicks reset_bias down
  through XM14's gate overlap (0.99 to 0.92 V by 690 ns), and the divider's
  picoamps do not restore it within the bench. 1 fF added from in to
  reset_bias in the same deck made the reset fail again. The schematic, which
  no longer has wire loads, fails the same row at ss_cold (up_off_v 3 V), so
  `--schematic` is no reference for levelup_off there. The schematic with the
  old wire loads passed.
- In the filter's levelshift bench at tt the drawn levelup has 6.9 ns of delay
  into 2 pF against 5.6 ns on the schematic, and 11.1 ns against 8.8 ns at
  ss_hot. The input capacitance that logic_flow reads went from 8.0 to 13.0 fF.
- The startup bench with every block on its schematic stopped at tt with
  "timestep too small" on xdut.en_hv at the en edge (10.0005 us). The same run
  with the old shifter schematics, wire loads included, stopped the same way,
  and the run with the drawn blocks passed.

## Output buffer for the ADC sampler

The single PMOS follower per side sank the sampler's charge through its own
device but sourced only its 95 uA, so a sampler reset to vss took about 45 ns
to slew back. The sampler bench reproduces it at tt, code 3: 23.8 LSB after a
reset to vss and 0.099 LSB after a reset to vdd, over 1.6 us of tracks.
n5's common mode moved by 88 mV against the continuous load.

The buffer is now two followers per side:

| Device | Size | Role |
|---|---|---|
| XM1 | PMOS 24/0.5 um, own n-well | input follower on n5, node a |
| XMS | PMOS 3 vbp units, 28.5 uA | its current source |
| XDN | isolated NMOS 40/2 um | follower from a to x |
| XDP | PMOS diode 20/0.5 um, own n-well | x to c |
| XMK | NMOS 156/4 um on vbn, about 30 uA | level-shift sink |
| XMN | isolated NMOS 80/1 um | output follower from a, sources current |
| XMP | PMOS 80/0.5 um, own n-well | output follower from c, sinks current |

Every device in the signal path has its bulk on its source, and the two NMOS
of each side sit in the isolation box. c lies one NMOS Vgs and one PMOS Vsg
below a, so the output pair, which spans the same two, idles at about four
times the level-shift current (about 135 uA a side at tt). The reset charge
comes from XMN or XMP, whose current grows with the step, not from a bias
current, so the output settles within a few nanoseconds in either direction.
The buffer alone into the ADC load has a bandwidth of 102 to 137 MHz over the
corners, a time constant of 1.2 to 1.6 ns against the 4.5 ns that the track
allows. XM1 has a third of the old follower's gate at the old current density,
which keeps its Vsg and the source's headroom and cuts the kick into n5. More
common-mode capacitance on n5 was not needed.

The output common mode is now one PMOS Vsg above n5 and one NMOS Vgs below,
1.34 V at tt (1.27 to 1.58 V over the corners), against 2.12 V with the single
follower. The buffer draws 386 uA at tt against 193 uA, and the power bench
reads 5.17 mW against 4.53 mW.

The buffer bench gives, with a 0.15 V peak differential tone at vcm:

| Corner | Gain (dB) | Bandwidth (MHz) | Source Vsd at peak (V) | Sink Vds at peak (V) | Output CM (V) |
|---|---|---|---|---|---|
| tt | -0.148 | 118 | 1.107 | 0.447 | 1.343 |
| ss_cold | -0.157 | 106 | 0.784 | 0.340 | 1.312 |
| ss_hot | -0.154 | 102 | 0.683 | 0.577 | 1.462 |
| ff_cold | -0.152 | 137 | 1.497 | 0.393 | 1.273 |
| ss_hot_lowres | -0.178 | 120 | 0.527 | 0.645 | 1.578 |

The current sources keep their 0.45 V bound with 0.077 V to spare at
ss_hot_lowres, about the single follower's 0.075 V, and 0.503 V at the worst of
ten mismatch samples there. The sinks keep 95% of their current down to 0.18 V
at ss_cold, so their bound is 0.2 V. They have 0.340 V there, and 0.315 V at
the worst of ten mismatch samples. The followers themselves keep at least
1.20 V (ff_cold).

0.527 V.

With the new buffer at tt the whole filter's 200 kHz gain is -0.168 dB
(against -0.059 dB), THD -65.8 dBc, PSRR at 1 MHz 66.4 dB, noise to 2 MHz
129.4 uVrms, the least CM loop margin 81.7 deg and power 5.17 mW. At
ss_hot_lowres, where the buffer loses most, the 200 kHz gain is -0.214 dB and
the DC gain -0.208 dB, -0.257 dB with the input common mode at vcm + 0.1 V.
The trimmed corner there is unchanged at 2.011 MHz on code 5.

## Sampler bench

benches/sampler.spice runs three copies of the whole filter in one deck with
one input. Copy ref drives a continuous 2 pF per side through 100 ohm. Copies
low and high drive the sampler, 2 pF per side through a 100 ohm switch whose
conductance ramps over 2 ns edges, tracking from 0 to 50 ns of every 100 ns and
reset to vss (low) or to vdd (high) between 62 and 88 ns. The error of a sample
is the difference between the sampled and the continuous differential voltage
at the instant the switch starts to open, so the aperture of the switch itself
is not counted. The filter's start-up response is the same in all copies and
drops out, so the run starts from the operating point and needs only 0.7 us.
The first two tracks are skipped and four are measured.

The rows run at every corner at its trim code and at code 0. The figures, each
from one `signoff sim` run of the sampler bench with the extracted gmcell,
banks and bias, are:

| Corner | Code | Error, vss reset (LSB) | Error, vdd reset (LSB) | n5 excursion (mV) | Least tail Vds (V) | CPU time (s) |
|---|---|---|---|---|---|---|
| tt | 3 | 0.016 | 0.030 | 9.5 | 0.374 | 90 |
| tt | 0 | 0.014 | 0.046 | 17.8 | 0.369 | about 87 |
| ss_cold | 1 | 0.018 | 0.039 | 11.0 | 0.300 | 94 |
| ss_cold | 0 | 0.016 | 0.046 | 15.6 | 0.298 | 94 |
| ss_hot | 1 | 0.019 | 0.026 | 14.3 | 0.456 | 74 |
| ss_hot | 0 | 0.017 | 0.031 | 18.7 | 0.453 | 94 |
| ff_cold | 6 | 0.014 | 0.009 | 6.7 | 0.342 | 102 |
| ff_cold | 0 | 0.013 | 0.033 | 19.4 | 0.334 | 108 |
| ss_hot_lowres | 5 | 0.015 | 0.011 | 8.4 | 0.512 | 82 |
| ss_hot_lowres | 0 | 0.017 | 0.016 | 20.8 | 0.504 | 78 |

The ten runs take about 15 CPU-minutes. The tt code 0 time is the analysis
time that ngspice reported (77 s) plus the usual 10 s of loading, because that
run was not timed from outside. The power with the sampler reset to vss is
5.31 mW at tt, code 3, against 5.17 mW from the power bench without it. The
sampler's own charge is smaller than the 0.3 mW once estimated, because the
output common mode fell from 2.12 to 1.34 V.

The deck's tolerance is a parameter. At tt, code 3, reltol 1e-5 against the
default 1e-4 left the error after a reset to vss at 0.016043 LSB and moved the
one after a reset to vdd from 0.030379 to 0.030037 LSB, 0.0003 LSB, well under
the 0.1 LSB that the check allows. The tighter run took 121 s of CPU time
against 90 s. The measures read
the sampled voltages to seven digits, 0.1 uV or 0.0003 LSB.

## Output buffer failures

- The first output stage had its level-shift NMOS follower at 0.5 um. Its
  output conductance lost 0.22 dB between a and x, and the buffer gain was
  -0.27 dB at tt and -0.31 dB at ss_hot_lowres against the -0.3 dB of
  buffer_gain. XDN went to 2 um, XMN to 1 um and the sink to 4 um, which gives
  -0.15 dB at tt and -0.18 dB at ss_hot_lowres.
- A stacked level shift, with XDN as a diode fed from a's current source,
  removed XDN's output conductance but put the sink's on node a, so the input
  follower lost 0.12 dB and the buffer 0.24 dB. It was dropped.
- The first measure loop of the sampler deck handed `meas find` an expression,
  which it does not take. The measure failed, and a result vector named e then
  printed ngspice's constant 2.718 for every track. The deck now measures named
  vectors and gives its results whole-word names.
- The first sampler deck ran 1.6 us after the operating point, 169 s of CPU
  time at tt with the single follower. The tone's phase now puts the output's
  peak among the measured tracks, and 0.7 us (about 90 s) is enough, because
  the start-up response of the filter is the same in all three copies.
- With its sinks on the filter's vbn, the first two-stage buffer broke the
  whole filter's operating point at range 1: at ff_cold (psrr and the trim
  search's range-1 pass) and at tt under mismatch (two of ten psrr samples)
  dynamic and true gmin stepping and source stepping failed, and the
  pseudo-transient that followed took over 8 minutes or stopped on a time step
  too small in the en level shifter. With the single follower the same deck
  converged in 5.7 s. With the sinks' gates on an ideal 0.7 V, or with a
  nodeset on vbn, ff_cold converged, and without the output pair it converged
  too. The sinks now mirror a diode of their own (XDK, six of their fingers)
  fed by one vbp unit (XMB), which gives the same 28.5 uA. The failing ff_cold
  and tt cases then converged in about 4 s of gmin stepping, and the buffer no
  longer takes vbn.
- That was not the end of it. With the level shifters, the AND gates and the
  buffer all extracted, the operating point still failed gmin and source
  stepping in a few runs: psrr at ff_cold range 1 and in samples 1 and 2 of
  tt at range 1, and sample 3 of ff_cold at range 0. The pseudo-transient
  that followed ran for over 8 minutes, or filled every node with NaN from the
  en level shifter and stopped on a time step too small. Each case converged
  when any one of the AND gates, the shifters or the output pair went back to
  its schematic, and tt's failed again with the single follower, so no one
  block is the cause. A 1 Tohm shunt on every node (`rshunt=1e12` in place of
  1e14) mended some cases and broke others.
- Every deck of the whole filter now includes benches/hints.spice: nodesets
  for the latches of the level shifters and the AND gates at the logic levels
  that the deck's code and range give, and for the ladder nodes, the outputs
  and the bias lines near their typical levels. A nodeset only starts the
  solve. With it the four failing psrr cases converged in 5 to 6 s of gmin
  stepping, but two others that had converged without it failed instead, so
  the hints do not end the trouble alone.
- ngspice's pseudo-transient, which takes over where gmin and source stepping
  fail, started from where they stopped and soon stopped on a time step too
  small with NaN at the en level shifter. From rest (`optran 0 0 0 100n 10u 0`)
  it converged on the cases that gmin stepping failed (about 10 s), but failed
  at ff_cold, where gmin stepping converged. With a 5 us supply ramp in 10 ns
  steps it ran for 8 minutes and more.
- So psrr, noise and headroom run their decks through benches/run_deck.py:
  the pseudo-transient alone from rest first (it fails within seconds at
  ff_cold), then gmin and source stepping, then gmin stepping with a 1 Tohm
  shunt at every node, each in a fresh ngspice. noise puts gmin stepping
  first, because its pseudo-transient at ff_cold failed once for each of its
  analyses (6.5 minutes), and the sampler stays a plain deck on gmin stepping,
  because its pseudo-transient with three copies of the filter ran for over
  15 minutes at ss_hot. The trim search and the model bench keep gmin stepping first,
  because they solve up to ten operating points a run, and restart a failing
  pass on the other two paths. Where two paths converge they agree closely
  (psrr at tt, range 1: 87.769 dB from the pseudo-transient, 87.773 dB from
  gmin stepping), and every failing case met so far converged on one of them.
  A first attempt that runs for minutes is not cut short, because the runs are
  limited by count and not by time.


## Drawn output buffer

The buffer is drawn by layout/buffer.py on the primitives' mos_row. The n side
is the mirror image of the p side about the cell's vertical axis, and the rows
run from the output pair at the bottom to the input followers at the top:

| Row | Devices, axis outwards | Wells and ties |
|---|---|---|
| output pair | XMN, XMP | XMN in an isolation box with its p-well on out, XMP in an n-well of its own on out |
| level shift | XDN, XDP | XDN in an isolation box with its p-well on x, XDP in an n-well of its own on x |
| sinks | XMK, two rows of nine fingers a side | ptap strip under each row |
| input | XMS, XM1 | XMS of both sides in one n-well on vdd, XM1 in an n-well of its own on a |

Each box is drawn as on the isolated NMOS test cell, its ring on vdd through
Via1 on the side that faces the axis. A vdd strip 1.5 um wide on Metal3 runs
up the axis and ties the four rings, the output and level-shift drains, XMS and
the ntap at the top. vss enters at a strip of the same width on each edge. The
vdd, vss and out tracks of the output pair are 0.75 um wide on Metal2, with two
Via1 on every source and drain stripe and two rows of Via2 into the strips.

inp and inn enter at the top corners and outp and outn leave at the bottom,
about 50 um apart. The extraction gives no capacitance between an input and an
output, and 1.9 fF from inp to ap (XM1's own source). The nets a, x and c of
each side are labelled on Metal2, so the extracted netlist keeps the names ap,
an, xp, xn, cp and cn that the benches read.

The cell is 104.8 x 72.0 um (7545.6 um2) with 428.9 fF of wiring capacitance,
of which 170 fF is vbn to vss. `signoff run signoff/buffer.toml` passed drc,
lvs, pex and its row (run folder build/signoff/buffer), and `make rules`
reports zero on its GDS. The cell's bench feeds the bias lines from one kit
unit each with its own current and holds the input common mode at 1.4 V:

| Corner | Gain (dB) | Bandwidth (MHz) | Output CM (V) |
|---|---|---|---|
| tt, extracted | -0.144 | 123.6 | 1.410 |
| ss_hot, extracted | -0.151 | 101.9 | 1.390 |
| ff_cold, extracted | -0.141 | 140.9 | 1.415 |
| tt, schematic | -0.144 | 117.4 | 1.410 |

Magic's junction areas are smaller than the schematic's (XMN's source area is
16.7 um2 against 40 um2), so the drawn buffer is about 5% faster. The
schematic's values were left as they are.

In the filter at tt, one `signoff sim` run each, the extracted buffer against
`--schematic` (every drawn block on its schematic):

| Figure at tt | Extracted buffer | Schematic |
|---|---|---|
| buffer gain_db / bandwidth_mhz | -0.1481 / 124.6 | -0.1481 / 118.2 |
| buffer buffer_vsd_peak_v / buffer_sink_vds_peak_v | 1.1072 / 0.4467 | 1.1073 / 0.4466 |
| buffer output_cm_v / buffer_ua | 1.3432 / 385.8 | 1.3431 / 385.8 |
| bias vcm_v / buffer_vsd_v / buffer_sink_vds_v | 1.3322 / 1.1737 / 0.5277 | 1.3321 / 1.1739 / 0.5276 |
| sampler code 3, error vss / vdd reset (LSB) | 0.0140 / 0.0249 | 0.0205 / 0.0300 |
| sampler code 3, n5 excursion (mV) / least tail Vds (V) | 8.2 / 0.375 | 11.3 / not read |
| sampler code 0, error vss / vdd reset (LSB) | 0.0113 / 0.0410 | 0.0256 / 0.0358 |
| sampler code 0, n5 excursion (mV) / least tail Vds (V) | 14.7 / 0.371 | 27.1 / not read |
| sampler_power_mw, code 3 | 5.314 | 5.314 |

No row of the three benches moves by more than its margin. The schematic
sampler run differs mostly through its banks, which lack the strays that the
drawn banks carry, and so less common-mode capacitance on n5. With the buffer
on its schematic and the other blocks extracted, the sampler bench had given
0.016 and 0.030 LSB, 9.5 mV and 0.374 V at code 3 (Sampler bench), so the drawn
buffer settles as its schematic did. The sampler run with the extracted buffer
took 392 s of CPU time for its five codes at tt.

- The first extraction failed LVS with vbn split into two nets. The sinks'
  gate tracks of each side reached only that side's vbn column, and only the p
  side was labelled. The gate tracks of both sides now meet at the axis.
- DRC then found 140 M1.b notches where the second Via1 of a wide track sat on
  a stripe's 0.16 um riser, leaving a 0.16 um gap between two 0.29 um pads, and
  4 more at the rings' pair of vdd vias. The Metal1 between the two vias is now
  as wide as the pads.
- The sampler bench stopped every row on the schematic with "not measured",
  because it reads the tail nets of xterm_5 and l4's sense_b as xota_sp and
  xota_sn, the names of the flattened extracted gmcell, which do not exist in
  the schematic's hierarchy. The deck still ran to its end, so the schematic
  column above is read from its logs, and the least tail Vds could not be read.

### Sink diode

The sinks now mirror a diode of their own, so the vbn port and its columns are
gone. The diode XDK is drawn as three fingers in each sink row, centred on the
axis 1.5 um from the sinks' islands, and its stripes in the upper row are the
mirror image of those in the lower one. Its gates share the sinks' gate track,
which now runs across the whole row. XMB stands between XMSp and XMSn in their
n-well as vdd, gk, vdd with two 5 um fingers. A gk column on Metal3 at 1.8 um
each side of the axis joins XMB's drain, XDK's drains and the gate tracks of
both sink rows, and gk is labelled on the XMS row.

The sinks moved outwards into the room of the old vbn columns and XM1 moved
4 um outwards, so the cell keeps its 104.8 x 72.0 um (7545.6 um2). Wiring
capacitance is 468.9 fF, of which 200 fF is gk to vss. `signoff run
signoff/buffer.toml` passed drc, lvs, pex and its row (run folder
build/signoff/buffer), and `make rules` reports zero.

| Corner | Gain (dB) | Bandwidth (MHz) | Output CM (V) |
|---|---|---|---|
| tt, extracted | -0.141 | 116.6 | 1.424 |
| ss_hot, extracted | -0.147 | 95.4 | 1.408 |
| ff_cold, extracted | -0.139 | 134.0 | 1.426 |

In the filter at tt with the extracted buffer:

| Figure at tt | Extracted buffer | Schematic |
|---|---|---|
| buffer gain_db / bandwidth_mhz | -0.1441 / 117.3 | -0.1441 / 111.1 |
| buffer buffer_vsd_peak_v / buffer_sink_vds_peak_v | 1.1072 / 0.4785 | 1.1073 / 0.4784 |
| buffer output_cm_v / buffer_ua | 1.3574 / 351.5 | 1.3574 / 351.5 |
| bias vcm_v / buffer_vsd_v / buffer_sink_vds_v | 1.3322 / 1.1738 / 0.5596 | not run |

The lower buffer current (351.5 against 385.8 uA) and the higher sink Vds come
from the new bias, since the schematic gives the same values. The sampler bench
and the other corners of the filter were not run again.
