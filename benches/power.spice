Alrif power from vdd and vddd in transient
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.param code=3 range=0
.option method=gear reltol=1e-4 klu

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture amp=0.3 freq=200k code={code} range={range}

.control
save v(vdd) v(vddd) i(v.xfixture.vvdd) i(v.xfixture.vvddd)
tran 10n 25u 0 50n
let pin = -(v(vdd)*i(v.xfixture.vvdd) + v(vddd)*i(v.xfixture.vvddd))
meas tran pavg avg pin from=15u to=25u
let power = pavg*1e3
echo "power_mw = $&power"
.endc
.end
