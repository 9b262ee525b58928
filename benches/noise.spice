Alrif integrated output noise to 2 MHz
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice

Xdut inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 fixture acin=1 powered=1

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
* Gmin stepping and source stepping first; where they fail, a pseudo-transient
* with the supplies ramped over 5 us in 10 ns steps (gear), as the chip powers
* up. The plain Newton try is skipped: gmin stepping that starts from its failed
* end took 56 s at ss_cold, against 6 s from the start.
* Each analysis starts from reset, because ngspice keeps the sources at the
* start of the ramp after a pseudo-transient.
optran 0 1 1 10n 20u 5u

noise v(rpoly) vpoly_in lin 3 0.9meg 1.1meg
setplot noise1
let npoly = onoise_spectrum[1]
let gpoly = onoise_spectrum[1]/inoise_spectrum[1]
let rpoly = 1e12*gpoly/(1 - gpoly)
reset
noise v(rideal) videal_in lin 3 0.9meg 1.1meg
setplot noise3
let nideal = onoise_spectrum[1]
let gideal = onoise_spectrum[1]/inoise_spectrum[1]
let rideal = 1e12*gideal/(1 - gideal)
let ratio = (noise1.npoly^2/noise1.rpoly)/(nideal^2/rideal)
let poly_density = noise1.npoly*1e9
let poly_kohm = noise1.rpoly/1e3
let ideal_kohm = rideal/1e3
echo "rppd_noise_nv = $&poly_density"
echo "rppd_kohm = $&poly_kohm"
echo "ideal_kohm = $&ideal_kohm"
echo "rppd_noise_ratio = $&ratio"

reset
noise v(outp,outn) v.xfixture.vsp dec 20 100 2meg
setplot noise5
wrdata noise_density.txt onoise_spectrum
setplot noise6
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"

* SIGNAL GAIN AT THE SAME OPERATING POINT
* A filter that is off makes no noise, so the signal path is measured too.
reset
ac lin 1 1meg 1meg
let signal = 20*log10(mag(v(outp) - v(outn)))
echo "signal_1mhz_db = $&signal"
.endc
.end
