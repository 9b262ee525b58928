Alrif bias point after power-up: vcm, tail and buffer headroom
.include cells/gyrator.spice
.include cells/alrif.spice
.include benches/fixture.spice
.param dcm=0
.option method=gear reltol=1e-4

Xdut inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 alrif
Xfixture inp inn outp outn vcm en trim2 trim1 trim0 bias_ok vdd vddd 0 fixture dcm={dcm}

.control
tran 20n 15u 0 20n
meas tran vcm_v find v(vcm) at=15u
meas tran outp_end find v(outp) at=15u
meas tran outn_end find v(outn) at=15u
meas tran vdd_end find v(vdd) at=15u
let buffer_vsd = vdd_end - (outp_end + outn_end)/2
echo "buffer_vsd_v = $&buffer_vsd"

* TAILS OF EVERY CELL
foreach cell xin_a xin_b xterm_1 xterm_5 xl2.xsense_a xl2.xsense_b xl2.xreturn_a xl2.xreturn_b xl4.xsense_a xl4.xsense_b xl4.xreturn_a xl4.xreturn_b
  meas tran tailp find v(xdut.{$cell}.xota.sp) at=15u
  meas tran tailn find v(xdut.{$cell}.xota.sn) at=15u
  echo "tail_vds_cell = $&tailp"
  echo "tail_vds_cell = $&tailn"
end
.endc
.end
