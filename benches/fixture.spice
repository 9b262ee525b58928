* Alrif test fixture: supplies, control pins, signal source and ADC load
.subckt fixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd vss
+ amp=0 freq=200k dcm=0 acin=0 acvdd=0 code=3 range=0 trange=1 trange2=2 tvdd=0 tvddd=0 ten=2u tramp=1u
+ rsource=1k powered=0

* SUPPLIES
* dc values give the operating point of AC runs, the ramps give the transient.
* powered=1 holds the supplies and en at their final values from time zero. AC
* benches set it: when the DC operating point fails, ngspice falls back to a
* transient operating point, which takes every source at time zero.
Vvdd vdd_source vss dc {vdd} ac {acvdd} pwl(0 {powered*vdd} {tvdd+1n} {powered*vdd} {tvdd+tramp} {vdd})
Rvdd vdd_source vdd 0.5
Vvddd vddd_source vss dc {vddd} pwl(0 {powered*vddd} {tvddd+1n} {powered*vddd} {tvddd+tramp} {vddd})
Rvddd vddd_source vddd 0.5

* CONTROL PINS
* Driven from vddd, as the control logic would drive them.
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}
Venable enable vss dc 1 pwl(0 {powered} {ten} {powered} {ten+5n} 1)
Ben en_source vss v = v(vddd_source)*v(enable)
Ren en_source en 1k
Btrim0 trim0_source vss v = v(vddd_source)*bit0
Rtrim0 trim0_source trim0 1k
Btrim1 trim1_source vss v = v(vddd_source)*bit1
Rtrim1 trim1_source trim1 1k
Btrim2 trim2_source vss v = v(vddd_source)*bit2
Rtrim2 trim2_source trim2 1k

* RANGE PIN
* At range until trange, at the other range from trange to trange2, then back.
Vrangectl rangectl vss dc {range} pwl(0 {range} {trange} {range} {trange+5n} {1-range} {trange2} {1-range}
+ {trange2+5n} {range})
Brange range_source vss v = v(vddd_source)*v(rangectl)
Rrange range_source range 1k
Cok bias_ok vss 10f

* SIGNAL SOURCE
* amp is the differential peak-to-peak amplitude, acin the differential AC.
* The driver takes its common mode from the vcm pin, as the sensing stage would.
Ecm cm vss vcm vss 1
Vdcm cmd cm dc {dcm}
Vsp sp cmd dc 0 ac {acin/2} sin(0 {amp/4} {freq})
Esn sn cmd cmd sp 1
Rsp sp inp {rsource}
Rsn sn inn {rsource}
Cvcm vcm vss 10p

* ADC LOAD
Radcp outp adcp 100
Cadcp adcp vss 2p
Radcn outn adcn 100
Cadcn adcn vss 2p
.ends fixture
