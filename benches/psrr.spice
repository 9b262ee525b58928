Alrif rejection of 1 MHz ripple on vdd
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.param dcm=0 code=3 range=0 signal=0
.csparam selected_range={range}
.csparam signal_path={signal}

* One operating point a run: signal=0 puts the ripple on vdd, signal=1 the
* differential tone on the input, at the same operating point.
Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture acvdd={1 - signal} acin={signal} dcm={dcm} code={code} range={range} powered=1

.option method=gear klu

.control
* OPERATING POINT
* Gmin stepping and source stepping, about 5 s. The plain Newton try is
* skipped: gmin stepping that starts from its failed end took 56 s at ss_cold,
* against 6 s from the start. benches/run_deck.py runs this deck first with
* ngspice's pseudo-transient alone in place of this line, then as written,
* then on a lower shunt, until one converges.
optran 0 1 1 100n 10u 0

if signal_path eq 0
  * RIPPLE ON VDD
  ac lin 1 1meg 1meg
  let differential = mag(v(outp) - v(outn))
  let common = mag((v(outp) + v(outn))/2)
  let psrr = -20*log10(differential)
  let cmgain = 20*log10(common)
  echo "psrr_1mhz_db = $&psrr"
  echo "cm_gain_1mhz_db = $&cmgain"
else
  * SIGNAL GAIN
  * A filter that is off rejects every ripple, so the signal path is measured
  * too: at 1 MHz at range 0, and at 500 kHz at range 1, where 1 MHz is the
  * corner.
  if selected_range eq 0
    ac lin 1 1meg 1meg
    let signal = 20*log10(mag(v(outp) - v(outn)))
    echo "signal_1mhz_db = $&signal"
  else
    ac lin 1 500k 500k
    let signal = 20*log10(mag(v(outp) - v(outn)))
    echo "signal_500k_db = $&signal"
  end
end
.endc
.end
