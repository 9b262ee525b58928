Alrif start-up: supply ramp, en edge, and VDD after en
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.param code=3 range=0
.param tvdd=0 tvddd=0 ten=1n tramp=10u
.option method=gear reltol=1e-4 klu

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture code={code} range={range} tvdd={tvdd} tvddd={tvddd} ten={ten} tramp={tramp}

.control
save v(outp) v(outn) v(bias_ok) v(vddd) v(vcm) v(vdd)

* SUPPLY RAMP WITH EN HIGH
tran 50n 34u 0 50n
wrdata startup_ramp.txt v(vdd) v(bias_ok) v(vcm) v(outp) v(outn)
let cmdev = abs((v(outp) + v(outn))/2 - (v(outp)[length(time)-1] + v(outn)[length(time)-1])/2)
let vddev = abs(v(outp) - v(outn) - v(outp)[length(time)-1] + v(outn)[length(time)-1])
let okdev = v(bias_ok) lt 0.5*v(vddd)
let late = time*((cmdev gt 0.01) + (vddev gt 0.005) + okdev gt 0)
let settle_ramp = (vecmax(late) - 9u)*1e6
let ok_ramp = v(bias_ok)[length(time)-1]

* EN EDGE AFTER THE SUPPLIES
alterparam tramp=1u
alterparam ten=10u
reset
tran 50n 35u 0 50n
let cmdev = abs((v(outp) + v(outn))/2 - (v(outp)[length(time)-1] + v(outn)[length(time)-1])/2)
let vddev = abs(v(outp) - v(outn) - v(outp)[length(time)-1] + v(outn)[length(time)-1])
let okdev = v(bias_ok) lt 0.5*v(vddd)
let late = time*((cmdev gt 0.01) + (vddev gt 0.005) + okdev gt 0)
let settle_en = (vecmax(late) - 10u)*1e6
let ok_en = v(bias_ok)[length(time)-1]

* VDD ARRIVING AFTER EN
alterparam ten=1n
alterparam tvdd=10u
reset
tran 50n 36u 0 50n
let cmdev = abs((v(outp) + v(outn))/2 - (v(outp)[length(time)-1] + v(outn)[length(time)-1])/2)
let vddev = abs(v(outp) - v(outn) - v(outp)[length(time)-1] + v(outn)[length(time)-1])
let okdev = v(bias_ok) lt 0.5*v(vddd)
let late = time*((cmdev gt 0.01) + (vddev gt 0.005) + okdev gt 0)
let settle_late = (vecmax(late) - 10.9u)*1e6
let ok_late = v(bias_ok)[length(time)-1]
let vcm_end = v(vcm)[length(time)-1]

let settle_ramp = tran1.settle_ramp
let settle_en = tran2.settle_en
let ok_ramp = tran1.ok_ramp
let ok_en = tran2.ok_en
let settle = settle_ramp
if settle_en > settle
  let settle = settle_en
end
if settle_late > settle
  let settle = settle_late
end
echo "settle_ramp_us = $&settle_ramp"
echo "settle_en_us = $&settle_en"
echo "settle_late_us = $&settle_late"
echo "settle_us = $&settle"
echo "bias_ok_ramp_v = $&ok_ramp"
echo "bias_ok_en_v = $&ok_en"
echo "bias_ok_late_v = $&ok_late"
echo "vcm_v = $&vcm_end"
.endc
.end
