* Alrif floating inductor, L = cl / Gm^2 between nodes a and b
.subckt gyrator ap an bp bn t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vcm vbn vbcn vbp vbcp vdd vss

* SENSE CELLS
* Gm (v(a) - v(b)) into the internal node x; b enters crossed.
Xsense_a ap an xp xn vcm vbn vbcn vbp vbcp vdd vss gmcell
Xsense_b bn bp xp xn vcm vbn vbcn vbp vbcp vdd vss gmcell

* RETURN CELLS
* -Gm v(x) into a, +Gm v(x) into b.
Xreturn_a xn xp ap an vcm vbn vbcn vbp vbcp vdd vss gmcell
Xreturn_b xp xn bp bn vcm vbn vbcn vbp vbcp vdd vss gmcell

* INDUCTOR CAPACITANCE
Xbank xp xn t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b vss capbank_cl

* WIRE LOADS
Xwxp xp vss cparasitic c=15f ; four cells and the bank
Xwxn xn vss cparasitic c=15f
.ends gyrator
