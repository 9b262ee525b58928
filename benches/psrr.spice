Alrif rejection of 1 MHz ripple on vdd
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.param dcm=0

Xdut inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 fixture acvdd=1 dcm={dcm}

.control
ac lin 1 1meg 1meg
let differential = mag(v(outp) - v(outn))
let common = mag((v(outp) + v(outn))/2)
let psrr = -20*log10(differential)
let cmgain = 20*log10(common)
echo "psrr_1mhz_db = $&psrr"
echo "cm_gain_1mhz_db = $&cmgain"
.endc
.end
