Alrif function: gain of a 200 kHz tone from power-up
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.param dcm=0 code=3 range=0
.option method=gear reltol=1e-4 klu

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture amp=0.3 freq=200k dcm={dcm} code={code} range={range}

.control
save v(inp) v(inn) v(outp) v(outn)
tran 10n 30u 0 50n
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran in_pp pp vin from=20u to=30u
meas tran out_pp pp vout from=20u to=30u
let gain = 20*log10(out_pp/in_pp)
echo "gain_200k_db = $&gain"
.endc
.end
