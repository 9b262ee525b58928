Fifth-order Butterworth LC ladder at 2 MHz, balanced, doubly terminated
* Prototype g = 0.618, 1.618, 2, 1.618, 0.618 with R = 1k on each side.
* Every series inductor is split into two halves, one in each leg.
.param r=1k wc={2*3.14159265358979*2e6}
.param c1={0.618034/(r*wc)} l2={1.618034*r/wc} c3={2/(r*wc)}

Vp inp 0 dc 0 ac 0.5
Vn inn 0 dc 0 ac -0.5
Rsp inp n1p {r/2}
Rsn inn n1n {r/2}
C1 n1p n1n {c1}
L2p n1p n3p {l2/2}
L2n n1n n3n {l2/2}
C3 n3p n3n {c3}
L4p n3p outp {l2/2}
L4n n3n outn {l2/2}
C5 outp outn {c1}
Rload outp outn {r}

.control
ac dec 20 200k 20meg
wrdata ladder_ac.txt v(outp,outn)
.endc
.end
