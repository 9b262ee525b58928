Alrif differential output offset with the input at vcm
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.param dcm=0

Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture dcm={dcm} powered=1

.option method=gear klu

.control
* OPERATING POINT
* Found as in the psrr bench: gmin and source stepping, then the pseudo-transient.
optran 0 1 1 100n 10u 0
op
let offset = 1000*(v(outp) - v(outn))
echo "offset_mv = $&offset"

* INPUT-REFERRED OFFSET
* Vsp drives each input by half the differential voltage, so the DC gain is half
* the transfer function from it.
* It starts from reset, because the pseudo-transient leaves the sources at the
* start of the ramp.
reset
tf v(outp, outn) v.xfixture.vsp
let gain = transfer_function/2
let offset_input = op1.offset/gain
echo "dc_gain = $&gain"
echo "offset_input_mv = $&offset_input"
.endc
.end
