Alrif THD at 300 mVpp differential and 200 kHz
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.param dcm=0
.option method=gear reltol=1e-4 klu

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture amp=0.3 freq=200k dcm={dcm}

.control
save v(outp) v(outn)
tran 5n 32u 10u 5n
wrdata thd_record.txt v(outp) v(outn)
.endc
.end
