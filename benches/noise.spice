Alrif integrated output noise to 2 MHz
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice

Xdut inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 fixture acin=1

* POLY RESISTOR NOISE CHECK
* The kit's rppd is compared with an ideal resistor, so a silent model is caught.
Xrpoly rpoly 0 0 rppd w=1u l=20u b=0
Ipoly 0 rpoly dc 1u
Vpoly_in rpoly_in 0 dc 0 ac 1
Rpoly_in rpoly_in rpoly 1e12
Rideal rideal 0 10k
Iideal 0 rideal dc 1u
Videal_in rideal_in 0 dc 0 ac 1
Rideal_in rideal_in rideal 1e12

.control
op
let rpoly = v(rpoly)/1u
let rideal = v(rideal)/1u
noise v(rpoly) vpoly_in lin 3 0.9meg 1.1meg
setplot noise1
let npoly = onoise_spectrum[1]
noise v(rideal) videal_in lin 3 0.9meg 1.1meg
setplot noise3
let nideal = onoise_spectrum[1]
let ratio = (noise1.npoly^2/op1.rpoly)/(nideal^2/op1.rideal)
let poly_density = noise1.npoly*1e9
let poly_kohm = op1.rpoly/1e3
echo "rppd_noise_nv = $&poly_density"
echo "rppd_kohm = $&poly_kohm"
echo "rppd_noise_ratio = $&ratio"

noise v(outp,outn) v.xfixture.vsp dec 20 100 2meg
setplot noise6
let vn = onoise_total*1e6
echo "vn_uvrms = $&vn"
.endc
.end
