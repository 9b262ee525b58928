Alrif C3 capacitor bank alone, drawn cell beside today's schematic bank, at 2 MHz
.param cpar=0.06
Xdrawn dp dm t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_c3
Xdrawn_cm cp cm t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_c3
Xreference rp rm t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank cnode=7.958p cpar=0.06p
Xreference_cm sp sm t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank cnode=7.958p cpar=0.06p
.include benches/capbank_alone.spice
.end
