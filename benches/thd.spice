Alrif THD at 300 mVpp differential, 200 kHz at range 0 and 100 kHz at range 1
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.param dcm=0 code=3 range=0
.param freq = {200k/(1 + range)}
.csparam tstop = {10u + 4/freq + 2u}
.option method=gear reltol=1e-4 klu

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture amp=0.3 freq={freq} dcm={dcm} code={code} range={range}

.control
save v(outp) v(outn)
tran 5n $&tstop 10u 20n
wrdata thd_record.txt v(outp) v(outn)
.endc
.end
