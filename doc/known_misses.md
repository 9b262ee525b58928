# Known misses

Cases that the project's own checks or the tools it uses are known to miss. None
of them fails CI. Each was found by running the case here.

## In the kit and the tools

- The kit's KLayout deck does not flag two wide Metal1 lines that face each other
  at 0.20 um (two 0.35 um lines over 2 um), while it does flag a wide line beside
  a narrow one at the same space. Its check against the wide part is blocked by
  the wide line's own edges, and the Metal2 to Metal5 rules, their 10 um forms
  and the TopMetal2 rule are written the same way, so they are expected to share
  the gap. signoff's drc runs this deck. layout/rules.py flags the case
  (test `test_two_wide_lines_facing`) and reports zero on the gmcell.
- The kit deck's LU.b flags only an N+ area whose nearest part is more than
  20 um from a substrate tie, although the rule asks for every part. It passed an
  N+ area whose far end is 25.5 um from its tie. layout/rules.py counts any part
  beyond 20 um and reports zero on the gmcell.
- signoff's pex reports the gmcell's six resistors and four dummy resistors as
  "10 resistors of wiring" for the merged netlist, and none for Magic's own
  netlist with the same resistor lines. The check still passes.
- Magic keeps each resistor body as a floating net, so the body capacitance of the
  rppd strings (about 10.5 fF each to vss) is not on sp, ma, mb or sn in the
  extracted netlist that the filter simulates.

- Until every block was drawn, signoff marked every figure "on the schematic"
  in its messages and in values.csv while any block stayed schematic, although
  the run's cells showed the extracted gmcell. doc/results_table.py names the
  extracted blocks from what each bench simulates instead.
- `signoff sim CONFIG BENCH --corner C` runs every row of the bench at C,
  including rows meant for another corner, so `make mismatch` reads its own rows
  only. At ff_cold the row fc_trim_boundary_code (meant for ss_hot) reads code 6
  there, which is not a fault of the design.
- `signoff validate` accepts a bench or row name repeated across included files,
  and `signoff sim` then refuses it.
- Icarus 13 gives `$isunknown` of a concatenation as 1 even when every bit is
  known. The logic testbench counts unknown outputs with a reduction XOR
  instead.
- The model's fourth-order Runge-Kutta loop at its 1 ns step goes unstable, and
  gives NaN without an error, for a buffer bandwidth above about 440 MHz. The
  buffer bench measures about 95 to 137 MHz with the two-stage buffer.

## In the project's own benches

- Until the fix written in doc/design_notes.md (Trim search temperature), the
  trim search's passes at the corner ran at 27 C, and no test or row saw it. The
  plot script's check of the last analysis temperature found it.

- The capbank bench's level check of the shifted trim and range lines never
  fired until the fix written in doc/design_notes.md (Range section of the
  banks): its worst error always read 0 V. No row saw it, because every run had
  the right levels; a copy of the deck with a wrong expected code showed it.
- Where gmin and source stepping fail, the capbank and psrr benches take the
  operating point from ngspice's pseudo-transient (signoff notes this for both
  in the CI run of 1dd3a5a). That point is the state after 20 us, not the DC
  solution: in the capbank deck at ss_cold, range 0 and code 3, the lone bank's
  sides sat at 1.233 V where the DC solution that converged with the range
  lines tied to the rails gave 1.271 V (1 Mohm to vcm and the bank's plates),
  and the middle node 5 mV off. The capacitance that the bench prints comes from
  MIM and switches whose values hardly move with those voltages; how far the
  figures move was not measured.

- With the drawn bias, the function bench stopped with "timestep too small"
  during the en edge in some runs (tt and ff_cold, input common mode at
  vcm - 0.1 V), and several unrelated changes each mended one case and broke
  none or another (doc/design_notes.md, Drawn bias). chgtol=1e-15 let every
  case through that was tried; the cause inside the solve was not found, so
  another corner or sample may meet it again.
- With the buffer, the level shifters and the AND gates extracted, the whole
  filter's operating point is fragile: gmin and source stepping fail in a few
  runs out of a hundred, and which runs fail changes with any small change of
  the netlist, the options or the hints (doc/design_notes.md, Output buffer
  failures). benches/run_deck.py and the trim search's restart try three
  paths in turn and met no run that failed all three, but the cause inside the
  solve was not found. A first path that runs for minutes before it fails is
  not cut short.
- run_deck.py's first path takes the operating point from ngspice's
  pseudo-transient, the state after 10 us from rest, not the DC solution. Where
  both converged they differed by 0.004 dB of psrr (87.769 against 87.773 dB
  at tt, range 1); the figures of the other benches on that path were not
  compared with gmin stepping's.
- The sampler bench reads the tails of the cells on n5 as xota_sp and xota_sn,
  the names in the extracted gmcell. With `signoff sim --schematic` those nets
  do not exist, so the least tail Vds reads as not measured there.
- The extracted strays in cells/capbank_sizes.spice were fitted by hand-run
  rounds of extraction and simulation of each bank alone at tt, with a script
  that is not in the project. After a change of the drawing they must be fitted
  again the same way; nothing in CI tells that they are stale, except the
  banks' own rows (c_code3_ratio within 1.5% of the schematic bank) and the
  capbank rows of the filter.

## In the project's tests

- A copy of layout/rules.py that counts violating edge pairs instead of merged
  marker regions gives the same counts on every test case, so the tests do not
  tell the two apart.
