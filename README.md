# Alrif

Alrif is a fifth-order Butterworth low-pass filter with a 2 MHz corner, built as
analog IP on IHP SG13G2 with the 3.3 V (sg13_hv) devices. It cleans current- and
voltage-sense signals before the ADC of a power-management chip, at 3.0 to 3.6 V
and -40 to 125 C.

The filter is a gm-C simulation of a doubly terminated LC ladder (three shunt
capacitors, two series inductors), so the passband keeps the ladder's low
sensitivity to element errors. Every transconductor is the same fully
differential cell of 50 uS, a source-degenerated NMOS pair with its own
proportional CMFB. Each floating inductor is a gyrator of four cells around one
capacitor bank. A 3-bit code switches capacitance at every node to trim the
corner, and a pair of PMOS source followers drives the ADC.

```
            +---------- gyrator L2 ---------+   +---------- gyrator L4 ---------+
 inp,inn    | sense a    x2     return a    |   | sense a    x4     return a    |
 --[gi x2]--+--> n1 --[gs]-->(CL2)--[gr]----+---+--> n3 --[gs]-->(CL4)--[gr]----+--> n5 --[buffer]--> outp,outn
            |   (C1)  <--[gs]--     --[gr]-->       (C3)  <--[gs]--     --[gr]-->   (C5)                (ADC, 2 pF/side)
          [gt1]                                                                   [gt5]

 bias (constant-gm, start-up, enable, vcm, bias_ok) -> vbn vbcn vbp vbcp vcm to every cell and the buffer
 levelup x4 (VDDD to VDD): en, trim[2:0]        leveldown x1 (VDD to VDDD): bias_ok
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | VDD | differential input, common mode vcm +/- 0.1 V, 300 mVpp differential nominal |
| outp, outn | output | VDD | to the ADC (2 pF per side), common mode about vcm plus one PMOS Vsg |
| vcm | output | VDD | common-mode reference for the driving stage, high impedance, at most 10 pF |
| en | input | VDDD | 1 runs the filter, 0 turns every current off |
| trim2, trim1, trim0 | input | VDDD | capacitor code trim[2:0], 3 is nominal, a higher code lowers the corner |
| bias_ok | output | VDDD | 1 while the bias runs, 0 while en = 0 or VDD is absent |
| vdd | supply | | 3.0 to 3.6 V |
| vddd | supply | | 1.08 to 1.32 V |
| vss | ground | | |

## Results

RESULTS

## Running it

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, GNU make, and `signoff`, the sign-off command installed on
the machine. `signoff run` prints a verdict as its last line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
the open list in `signoff/pending`.

On a fresh machine with those tools, run the main job (the function bench at tt)
and the tests:

```
make function
make test
```

`make bench BENCH=thd CORNER=ss_hot` runs one bench at one corner, `make signoff`
runs the whole sign-off, and `make lock` copies the locked limits in. `.ci/run`
installs the packages, runs the tests and `signoff run` on every configuration in
`signoff/`, and prints the open list and its wall time.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, cmfb, gmcell, capbank, gyrator, bias, levelup, leveldown, buffer, alrif |
| benches/ | ngspice decks, the test fixture and the trim search (ac_trim.py) |
| meas/ | measurement scripts: THD, -3 dB corner, trim search, worst case |
| tests/ | tests of the measurement scripts, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design review and design notes |
