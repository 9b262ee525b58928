Alrif range change while a 100 kHz tone runs
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.option method=gear reltol=1e-4 klu

* TIMING
* The output settles from power-up within 7 us at every corner (to the limits
* below), so the first change comes at 15 us. Each range then holds for 30 us,
* which is a settling time of up to 10 us and the two steady periods that the
* measurement needs.
.param trange=15u trange2=45u tstop=75u
.param code=3 range=0
.csparam tstop={tstop}

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture amp=0.3 freq=100k
+ code={code} range={range} trange={trange} trange2={trange2}

* SETTLING
* After each change the output is settled from the last instant at which the
* differential output is more than 1% of its amplitude away from its periodic
* steady state, or the output common mode more than 5 mV away from its own.
* The steady state is the last period before the next change (or the end),
* and the last two periods must agree within a quarter of those limits, or no
* figure is printed. The gain is taken over those two periods.
.control
save v(inp) v(inn) v(outp) v(outn) v(range)
tran 10n $&tstop 0 50n
wrdata range_step.txt v(inp) v(inn) v(outp) v(outn) v(range)
.endc
.end
