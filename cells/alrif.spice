* Alrif fifth-order Butterworth low-pass, 2 MHz, doubly terminated gm-C ladder
.subckt alrif inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd vss

* CONTROL LEVEL SHIFTERS
Xup_en en en_hv en_hvb vddd vdd vss levelup
Xup_t0 trim0 t0 t0b vddd vdd vss levelup
Xup_t1 trim1 t1 t1b vddd vdd vss levelup
Xup_t2 trim2 t2 t2b vddd vdd vss levelup
Xup_r range r rb vddd vdd vss levelup
Xdown_ok ok_hv bias_ok vdd vddd vss leveldown

* RANGE UNIT GATES
Xand_r0 r t0 r0 r0b vdd vss andgate
Xand_r1 r t1 r1 r1b vdd vss andgate
Xand_r2 r t2 r2 r2b vdd vss andgate

* BIAS
Xbias en_hv en_hvb vbn vbcn vbp vbcp vcm ok_hv vdd vss bias

* INPUT TRANSCONDUCTOR, 2 Gm
Xin_a inp inn n1p n1n vcm vbn vbcn vbp vbcp vdd vss gmcell
Xin_b inp inn n1p n1n vcm vbn vbcn vbp vbcp vdd vss gmcell

* SOURCE TERMINATION
Xterm_1 n1n n1p n1p n1n vcm vbn vbcn vbp vbcp vdd vss gmcell
Xc1 n1p n1n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss capbank_c1

* SERIES INDUCTOR L2
Xl2 n1p n1n n3p n3n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vcm vbn vbcn vbp vbcp vdd vss gyrator

* MIDDLE NODE
Xc3 n3p n3n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss capbank_c3

* SERIES INDUCTOR L4
Xl4 n3p n3n n5p n5n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vcm vbn vbcn vbp vbcp vdd vss gyrator

* LOAD TERMINATION
Xterm_5 n5n n5p n5p n5n vcm vbn vbcn vbp vbcp vdd vss gmcell
Xc5 n5p n5n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss capbank_c1 ; one drawn size serves C1 and C5

* OUTPUT BUFFER
Xbuffer n5p n5n outp outn vbp vdd vss buffer

* WIRE LOADS
Xwn1p n1p vss cparasitic c=20f ; four cells and the bank
Xwn1n n1n vss cparasitic c=20f
Xwn3p n3p vss cparasitic c=20f
Xwn3n n3n vss cparasitic c=20f
Xwn5p n5p vss cparasitic c=15f
Xwn5n n5n vss cparasitic c=15f
Xwt0 t0 vss cparasitic c=30f ; trim lines run to all five banks
Xwt1 t1 vss cparasitic c=30f
Xwt2 t2 vss cparasitic c=30f
Xwr r vss cparasitic c=30f
Xwr0 r0 vss cparasitic c=30f
Xwr1 r1 vss cparasitic c=30f
Xwr2 r2 vss cparasitic c=30f
Xwrb rb vss cparasitic c=30f
Xwr0b r0b vss cparasitic c=30f
Xwr1b r1b vss cparasitic c=30f
Xwr2b r2b vss cparasitic c=30f
Xwvcm vcm vss cparasitic c=40f ; reference to 12 cells
Xwvbn vbn vss cparasitic c=40f
Xwvbcn vbcn vss cparasitic c=40f
Xwvbp vbp vss cparasitic c=40f
Xwvbcp vbcp vss cparasitic c=40f
Xwen en_hv vss cparasitic c=5f
Xwenb en_hvb vss cparasitic c=5f
Xwok ok_hv vss cparasitic c=5f
Xwoutp outp vss cparasitic c=10f ; to the pad ring
Xwoutn outn vss cparasitic c=10f
.ends alrif
