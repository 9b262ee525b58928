* Alrif operating-point hints for the filter instantiated as xdut
* The level shifters' latches and the range AND gates take their logic levels
* from the deck's code and range, and the ladder nodes, the outputs and the
* bias lines start near their typical levels. A nodeset only starts the solve.
* Without these, gmin and source stepping failed on some corners and mismatch
* samples, most of them at range 1, and the pseudo-transient after them ran for
* minutes or stopped on a time step too small.

.param hint_bit0 = {code - 2*floor(code/2)}
.param hint_bit1 = {floor(code/2) - 2*floor(code/4)}
.param hint_bit2 = {floor(code/4)}
.param hint_on0 = {range*hint_bit0}
.param hint_on1 = {range*hint_bit1}
.param hint_on2 = {range*hint_bit2}

* LEVEL SHIFTERS
.nodeset v(xdut.xup_en.inb)=0 v(xdut.xup_en.inb_hv)=0 v(xdut.xup_en.in_hv)={vdd}
+ v(xdut.xup_en.out_drive)=0 v(xdut.xup_en.outb_drive)={vdd} v(xdut.en_hv)={vdd} v(xdut.en_hvb)=0
.nodeset v(xdut.xup_t0.inb)={vddd*(1 - hint_bit0)} v(xdut.xup_t0.inb_hv)={vdd*(1 - hint_bit0)}
+ v(xdut.xup_t0.in_hv)={vdd*hint_bit0} v(xdut.xup_t0.out_drive)={vdd*(1 - hint_bit0)}
+ v(xdut.xup_t0.outb_drive)={vdd*hint_bit0} v(xdut.t0)={vdd*hint_bit0} v(xdut.t0b)={vdd*(1 - hint_bit0)}
.nodeset v(xdut.xup_t1.inb)={vddd*(1 - hint_bit1)} v(xdut.xup_t1.inb_hv)={vdd*(1 - hint_bit1)}
+ v(xdut.xup_t1.in_hv)={vdd*hint_bit1} v(xdut.xup_t1.out_drive)={vdd*(1 - hint_bit1)}
+ v(xdut.xup_t1.outb_drive)={vdd*hint_bit1} v(xdut.t1)={vdd*hint_bit1} v(xdut.t1b)={vdd*(1 - hint_bit1)}
.nodeset v(xdut.xup_t2.inb)={vddd*(1 - hint_bit2)} v(xdut.xup_t2.inb_hv)={vdd*(1 - hint_bit2)}
+ v(xdut.xup_t2.in_hv)={vdd*hint_bit2} v(xdut.xup_t2.out_drive)={vdd*(1 - hint_bit2)}
+ v(xdut.xup_t2.outb_drive)={vdd*hint_bit2} v(xdut.t2)={vdd*hint_bit2} v(xdut.t2b)={vdd*(1 - hint_bit2)}
.nodeset v(xdut.xup_r.inb)={vddd*(1 - range)} v(xdut.xup_r.inb_hv)={vdd*(1 - range)}
+ v(xdut.xup_r.in_hv)={vdd*range} v(xdut.xup_r.out_drive)={vdd*(1 - range)}
+ v(xdut.xup_r.outb_drive)={vdd*range} v(xdut.r)={vdd*range} v(xdut.rb)={vdd*(1 - range)}

* RANGE AND GATES
.nodeset v(xdut.xand_r0.n)={vdd*(1 - hint_on0)} v(xdut.xand_r0.nb)={vdd*hint_on0}
+ v(xdut.xand_r0.sy)={vdd*hint_on0} v(xdut.xand_r0.sy_drive)={vdd*(1 - hint_on0)}
+ v(xdut.xand_r0.syb)={vdd*(1 - hint_on0)} v(xdut.xand_r0.syb_drive)={vdd*hint_on0}
+ v(xdut.r0)={vdd*hint_on0} v(xdut.r0b)={vdd*(1 - hint_on0)}
.nodeset v(xdut.xand_r1.n)={vdd*(1 - hint_on1)} v(xdut.xand_r1.nb)={vdd*hint_on1}
+ v(xdut.xand_r1.sy)={vdd*hint_on1} v(xdut.xand_r1.sy_drive)={vdd*(1 - hint_on1)}
+ v(xdut.xand_r1.syb)={vdd*(1 - hint_on1)} v(xdut.xand_r1.syb_drive)={vdd*hint_on1}
+ v(xdut.r1)={vdd*hint_on1} v(xdut.r1b)={vdd*(1 - hint_on1)}
.nodeset v(xdut.xand_r2.n)={vdd*(1 - hint_on2)} v(xdut.xand_r2.nb)={vdd*hint_on2}
+ v(xdut.xand_r2.sy)={vdd*hint_on2} v(xdut.xand_r2.sy_drive)={vdd*(1 - hint_on2)}
+ v(xdut.xand_r2.syb)={vdd*(1 - hint_on2)} v(xdut.xand_r2.syb_drive)={vdd*hint_on2}
+ v(xdut.r2)={vdd*hint_on2} v(xdut.r2b)={vdd*(1 - hint_on2)}

* LADDER, OUTPUTS AND BIAS LINES
.nodeset v(xdut.n1p)=1.35 v(xdut.n1n)=1.35 v(xdut.n3p)=1.35 v(xdut.n3n)=1.35 v(xdut.n5p)=1.35 v(xdut.n5n)=1.35
+ v(xdut.xl2.xp)=1.35 v(xdut.xl2.xn)=1.35 v(xdut.xl4.xp)=1.35 v(xdut.xl4.xn)=1.35
+ v(outp)=1.35 v(outn)=1.35 v(vcm)=1.35
.nodeset v(xdut.vbn)=0.7 v(xdut.vbp)={vdd - 1.0} v(xdut.vbcn)=1.8 v(xdut.vbcp)={vdd - 1.55}
