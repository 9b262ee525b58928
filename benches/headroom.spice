Alrif headroom of every tail and of the buffer's sources at the operating point
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.include benches/hints.spice
.param code=3 range=0
.option method=gear klu

* The input sits at vcm, trim is code 3 and the ADC load is the fixture's.
Xdut inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 range bias_ok vdd vddd 0 fixture code={code} range={range} powered=1

.control
* OPERATING POINT
* Gmin stepping and source stepping, about 5 s. The plain Newton try is
* skipped: gmin stepping that starts from its failed end took 56 s at ss_cold,
* against 6 s from the start. benches/run_deck.py runs this deck first with
* ngspice's pseudo-transient alone in place of this line, then as written,
* then on a lower shunt, until one converges.
optran 0 1 1 100n 10u 0
op

* TAILS OF EVERY CELL
* Vds of XMT1 (sp) and XMT2 (sn) of each cell, all under one name.
foreach cell xin_a xin_b xterm_1 xterm_5 xl2.xsense_a xl2.xsense_b xl2.xreturn_a xl2.xreturn_b xl4.xsense_a xl4.xsense_b xl4.xreturn_a xl4.xreturn_b
  let tail = v(xdut.{$cell}.xota_sp)
  echo "tail_vds_v = $&tail"
  let tail = v(xdut.{$cell}.xota_sn)
  echo "tail_vds_v = $&tail"
end

* BUFFER SOURCES
* Vsd of the input followers' current sources, the lesser side.
let source_p = v(vdd) - v(xdut.xbuffer.ap)
let source_n = v(vdd) - v(xdut.xbuffer.an)
let buffer_vsd = source_p
if source_n lt source_p
  let buffer_vsd = source_n
end
echo "buffer_vsd_v = $&buffer_vsd"
.endc
.end
