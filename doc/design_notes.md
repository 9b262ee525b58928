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

## Open points of the first cut

- The bias_ok trip point was estimated from the weak pull-up of the start-up
  sense node at 0.24 (ss_hot) to 0.74 (ff_cold) of the bias current, not half.
  bias_ok is correct in every state that the benches run.
- vcm reaches 1.59 V at ss_hot_lowres, which leaves the buffer's current
  sources about 0.48 V against the 0.45 V row.
- The output common mode of a cell sits up to 27 mV above vcm (ss_cold). This is
  the static error of the proportional CMFB.
- levelup holds its output low without VDDD through a divider of six PMOS diodes,
  which draws picoamps at ss_cold and about 12 nA at ff, 125 C and 3.6 V.
