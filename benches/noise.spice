Alrif integrated output noise to 2 MHz, or to 1 MHz at range 1
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.param code=3 range=0
.csparam selected_range={range}

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture acin=1 powered=1 code={code} range={range}

* POLY RESISTOR NOISE CHECK
* The kit's rppd is compared with an ideal resistor, so a silent model is caught.
* Each is fed through 1e12 ohm, so the noise gain g = R/(R + 1e12) gives R.
Xrpoly rpoly 0 0 rppd w=1u l=20u b=0
Vpoly_in rpoly_in 0 dc 0 ac 1
Rpoly_in rpoly_in rpoly 1e12
Rideal rideal 0 10k
Videal_in rideal_in 0 dc 0 ac 1
Rideal_in rideal_in rideal 1e12

.option method=gear
* The default solver stays here: KLU breaks .noise.

.control
* OPERATING POINT
* Gmin stepping and source stepping, about 5 s. The plain Newton try is
* skipped: gmin stepping that starts from its failed end took 56 s at ss_cold,
* against 6 s from the start. benches/run_deck.py runs this deck as written
* first, then with ngspice's pseudo-transient alone in place of this line,
* then on a lower shunt, until one converges.
* The operating point is almost all of this bench's time, so the filter is
* solved once and every figure of the filter comes from that one analysis. A
* reset would also drop the optran setting, and the next operating point then
* took 3 to 4 minutes at ss_cold.
optran 0 1 1 100n 10u 0

* OUTPUT NOISE AND SIGNAL GAIN
* The noise analysis solves the signal path at every frequency with a unit
* input at vsp, and Esn mirrors vsp, so the differential gain is half of
* onoise over inoise. A filter that is off makes no noise, so that gain is
* printed too, at 1 MHz for range 0 and at 500 kHz for range 1, where 1 MHz is
* the corner. dec 20 from 100 Hz puts a point on 1 MHz; 500 kHz is interpolated
* in log frequency between its neighbours (446.7 and 501.2 kHz).
if selected_range eq 0
  let top = 2e6
  let signal_freq = 1e6
  noise v(outp,outn) v.xfixture.vsp dec 20 100 2meg
else
  let top = 1e6
  let signal_freq = 5e5
  noise v(outp,outn) v.xfixture.vsp dec 20 100 1meg
end
setplot noise1
let gain_db = 20*log10(onoise_spectrum/inoise_spectrum/2)
let position = 20*log10(const.signal_freq/frequency[0])
let low = floor(position)
let weight = position - low
let signal = gain_db[low] + weight*(gain_db[low+1] - gain_db[low])
let last_freq = frequency[length(frequency)-1]
let vn = noise2.onoise_total*1e6

* The sweep must reach within 1% of its stop, or the integral is short.
if selected_range eq 0
  wrdata noise_density.txt onoise_spectrum
  if last_freq > 0.99*const.top
    echo "vn_uvrms = $&vn"
  end
  echo "signal_1mhz_db = $&signal"
else
  wrdata noise_density_range1.txt onoise_spectrum
  if last_freq > 0.99*const.top
    echo "vn_range1_uvrms = $&vn"
  end
  echo "signal_500k_db = $&signal"
end

* POLY RESISTOR
* Every analysis solves the whole circuit again, so both supplies of the filter
* are set to zero first, where its operating point takes a few iterations. The
* check does not depend on range, so range 1 skips it.
if selected_range eq 0
  alter v.xfixture.vvdd dc = 0
  alter v.xfixture.vvddd dc = 0
  noise v(rpoly) vpoly_in lin 3 0.9meg 1.1meg
  setplot noise3
  let npoly = onoise_spectrum[1]
  let gpoly = onoise_spectrum[1]/inoise_spectrum[1]
  let rpoly = 1e12*gpoly/(1 - gpoly)
  noise v(rideal) videal_in lin 3 0.9meg 1.1meg
  setplot noise5
  let nideal = onoise_spectrum[1]
  let gideal = onoise_spectrum[1]/inoise_spectrum[1]
  let rideal = 1e12*gideal/(1 - gideal)
  let ratio = (noise3.npoly^2/noise3.rpoly)/(nideal^2/rideal)
  let poly_density = noise3.npoly*1e9
  let poly_kohm = noise3.rpoly/1e3
  let ideal_kohm = rideal/1e3
  echo "rppd_noise_nv = $&poly_density"
  echo "rppd_kohm = $&poly_kohm"
  echo "ideal_kohm = $&ideal_kohm"
  echo "rppd_noise_ratio = $&ratio"
end
.endc
.end
