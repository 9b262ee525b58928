Alrif bias block: vcm, bias current, start-up and the headroom of every tail and of the buffer
.option method=gear reltol=1e-4 klu

* CONTROL AND BIAS
Xup_en en en_hv en_hvb vddd vdd 0 levelup
Xup_t0 trim0 t0 t0b vddd vdd 0 levelup
Xup_t1 trim1 t1 t1b vddd vdd 0 levelup
Xup_t2 trim2 t2 t2b vddd vdd 0 levelup
Xdown_ok ok_hv bias_ok vdd vddd 0 leveldown
Vbias_supply vdd vdd_bias 0
Xbias en_hv en_hvb vbn vbcn vbp vbcp vcm ok_hv vdd_bias 0 bias

* LADDER
* The twelve cells sit on their ladder nodes as in the filter, so every node
* keeps a differential DC path under mismatch. The filter input is at vcm.
Vcells_supply vdd vdd_cells 0
Xin_a inp inn n1p n1n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xin_b inp inn n1p n1n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xterm_1 n1n n1p n1p n1n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xreturn_2a n2n n2p n1p n1n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xc1 n1p n1n t0 t1 t2 0 vdd 0 vdd 0 vdd 0 vdd 0 capbank_c1

Xsense_2a n1p n1n n2p n2n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xsense_2b n3n n3p n2p n2n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xcl2 n2p n2n t0 t1 t2 0 vdd 0 vdd 0 vdd 0 vdd 0 capbank_cl

Xreturn_2b n2p n2n n3p n3n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xreturn_4a n4n n4p n3p n3n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xc3 n3p n3n t0 t1 t2 0 vdd 0 vdd 0 vdd 0 vdd 0 capbank_c3

Xsense_4a n3p n3n n4p n4n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xsense_4b n5n n5p n4p n4n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xcl4 n4p n4n t0 t1 t2 0 vdd 0 vdd 0 vdd 0 vdd 0 capbank_cl

Xreturn_4b n4p n4n n5p n5n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xterm_5 n5n n5p n5p n5n vcm vbn vbcn vbp vbcp vdd_cells 0 gmcell
Xc5 n5p n5n t0 t1 t2 0 vdd 0 vdd 0 vdd 0 vdd 0 capbank_c1

* BUFFER
Vbuffer_supply vdd vdd_buffer 0
Xbuffer n5p n5n outp outn vbp vdd_buffer 0 buffer

* WIRE LOADS
Xwn1p n1p 0 cparasitic c=20f
Xwn1n n1n 0 cparasitic c=20f
Xwn2p n2p 0 cparasitic c=15f
Xwn2n n2n 0 cparasitic c=15f
Xwn3p n3p 0 cparasitic c=20f
Xwn3n n3n 0 cparasitic c=20f
Xwn4p n4p 0 cparasitic c=15f
Xwn4n n4n 0 cparasitic c=15f
Xwn5p n5p 0 cparasitic c=15f
Xwn5n n5n 0 cparasitic c=15f
Xwt0 t0 0 cparasitic c=30f
Xwt1 t1 0 cparasitic c=30f
Xwt2 t2 0 cparasitic c=30f
Xwvcm vcm 0 cparasitic c=40f
Xwvbn vbn 0 cparasitic c=40f
Xwvbcn vbcn 0 cparasitic c=40f
Xwvbp vbp 0 cparasitic c=40f
Xwvbcp vbcp 0 cparasitic c=40f
Xwen en_hv 0 cparasitic c=5f
Xwenb en_hvb 0 cparasitic c=5f
Xwok ok_hv 0 cparasitic c=5f
Xwoutp outp 0 cparasitic c=10f
Xwoutn outn 0 cparasitic c=10f

* SUPPLIES AND PINS
* VDD and VDDD ramp over 2 us from an unpowered circuit, en rises at 4 us, and
* trim is code 3.
Vvdd vdd_source 0 pwl(0 0 2u {vdd})
Rvdd vdd_source vdd 0.5
Vvddd vddd_source 0 pwl(0 0 2u {vddd})
Rvddd vddd_source vddd 0.5
Venable enable 0 pwl(0 0 4u 0 4.005u 1)
Ben en_source 0 v = v(vddd_source)*v(enable)
Ren en_source en 1k
Rtrim0 vddd_source trim0 1k
Rtrim1 vddd_source trim1 1k
Rtrim2 0 trim2 1k
Cok bias_ok 0 10f

* INPUT AT VCM AND ADC LOAD
Ecm cm 0 vcm 0 1
Rsp cm inp 1k
Rsn cm inn 1k
Cvcm vcm 0 10p
Radcp outp adcp 100
Cadcp adcp 0 2p
Radcn outn adcn 100
Cadcn adcn 0 2p

* BIAS CURRENT
* One vbp unit and one vbn unit copied into fixed drains.
Vunit_p unit_p 0 1.5
XMunit_p unit_p vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u     $ as XM3 of the bias
Vunit_n unit_n 0 1.0
XMunit_n unit_n vbn 0 0 sg13_hv_nmos w=26u l=2u ng=3 as=13p ad=13p ps=53u pd=53u       $ as XM1 of the bias

* SECOND BIAS, EN ARRIVING WITH VDD
Vvdd_early vdd_early 0 pwl(0 0 2u {vdd})
Xbias_early vdd_early 0 vbn_early vbcn_early vbp_early vbcp_early vcm_early ok_early vdd_early 0 bias
Cvcm_early vcm_early 0 10p
Cok_early ok_early 0 10f

.control
save vdd vcm bias_ok ok_hv outp outn xbuffer.ap xbuffer.an xbuffer.cp xbuffer.cn vcm_early ok_early xbias.start
+ i(vbias_supply) i(vcells_supply) i(vbuffer_supply) i(vunit_p) i(vunit_n)
+ v(xin_a.xota.sp) v(xin_a.xota.sn) v(xin_b.xota.sp) v(xin_b.xota.sn)
+ v(xterm_1.xota.sp) v(xterm_1.xota.sn) v(xterm_5.xota.sp) v(xterm_5.xota.sn)
+ v(xsense_2a.xota.sp) v(xsense_2a.xota.sn) v(xsense_2b.xota.sp) v(xsense_2b.xota.sn)
+ v(xreturn_2a.xota.sp) v(xreturn_2a.xota.sn) v(xreturn_2b.xota.sp) v(xreturn_2b.xota.sn)
+ v(xsense_4a.xota.sp) v(xsense_4a.xota.sn) v(xsense_4b.xota.sp) v(xsense_4b.xota.sn)
+ v(xreturn_4a.xota.sp) v(xreturn_4a.xota.sn) v(xreturn_4b.xota.sp) v(xreturn_4b.xota.sn)
* A 10 ns step limit carries the shifter latches through their decision on
* the ramp, where 20 ns stopped on a time step too small at ff and -40 C.
tran 20n 16u 0 10n

* MEASURE PRESETS
* A failed measure keeps its old value, so each starts at 1e30 and is checked.
foreach name vdd_end vcm_end outp_end outn_end ap_end an_end cp_end cn_end ok_end ok_off ok_rise bias_on bias_off cells_on cells_off buffer_on unit_p_on unit_n_on vcm_early_end ok_early_end start_end
  let $name = 1e30
end

* OPERATING POINT
meas tran vdd_end avg v(vdd) from=14u to=16u >> measures.log
meas tran vcm_end avg v(vcm) from=14u to=16u >> measures.log
meas tran outp_end avg v(outp) from=14u to=16u >> measures.log
meas tran outn_end avg v(outn) from=14u to=16u >> measures.log
meas tran ap_end avg v(xbuffer.ap) from=14u to=16u >> measures.log
meas tran an_end avg v(xbuffer.an) from=14u to=16u >> measures.log
meas tran cp_end avg v(xbuffer.cp) from=14u to=16u >> measures.log
meas tran cn_end avg v(xbuffer.cn) from=14u to=16u >> measures.log
meas tran ok_end avg v(bias_ok) from=14u to=16u >> measures.log
meas tran ok_off max v(bias_ok) from=3u to=4u >> measures.log
meas tran bias_on avg i(vbias_supply) from=14u to=16u >> measures.log
meas tran bias_off avg i(vbias_supply) from=3u to=4u >> measures.log
meas tran cells_on avg i(vcells_supply) from=14u to=16u >> measures.log
meas tran cells_off avg i(vcells_supply) from=3u to=4u >> measures.log
meas tran buffer_on avg i(vbuffer_supply) from=14u to=16u >> measures.log
meas tran unit_p_on avg i(vunit_p) from=14u to=16u >> measures.log
meas tran unit_n_on avg i(vunit_n) from=14u to=16u >> measures.log
meas tran vcm_early_end avg v(vcm_early) from=14u to=16u >> measures.log
meas tran ok_early_end avg v(ok_early) from=14u to=16u >> measures.log
meas tran start_end avg v(xbias.start) from=14u to=16u >> measures.log
let ok_half = ok_end/2
meas tran ok_rise when v(bias_ok)=$&ok_half rise=1 from=4u >> measures.log

let missing = 0
foreach name vdd_end vcm_end outp_end outn_end ap_end an_end cp_end cn_end ok_end ok_off ok_rise bias_on bias_off cells_on cells_off buffer_on unit_p_on unit_n_on vcm_early_end ok_early_end start_end
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end

* SETTLING
* Last time that vcm lies outside 1% of its final value.
let late = abs(v(vcm) - vcm_end) gt 0.01*vcm_end
let startup_us = (vecmax(time*late) - 4u)*1e6
let late_early = abs(v(vcm_early) - vcm_early_end) gt 0.01*vcm_early_end
let startup_early_en_us = vecmax(time*late_early)*1e6

if missing = 0
* Buffer sources and sinks, the lesser side of each
  let buffer_vsd = vdd_end - ap_end
  if vdd_end - an_end lt buffer_vsd
    let buffer_vsd = vdd_end - an_end
  end
  let buffer_sink_vds = cp_end
  if cn_end lt buffer_sink_vds
    let buffer_sink_vds = cn_end
  end
  let output_cm = (outp_end + outn_end)/2
  let ib = unit_p_on*1e6
  let ibn = -unit_n_on*1e6
  let bias = bias_on*1e6
  let bias_off_current = abs(bias_off)*1e6
  let cells = cells_on*1e6
  let cells_off_current = abs(cells_off)*1e6
  let buffer = buffer_on*1e6
  let ok_delay = (ok_rise - 4u)*1e6
  echo "vcm_v = $&vcm_end"
  echo "buffer_vsd_v = $&buffer_vsd"
  echo "buffer_sink_vds_v = $&buffer_sink_vds"
  echo "output_cm_v = $&output_cm"
  echo "ib_ua = $&ib"
  echo "ibn_ua = $&ibn"
  echo "bias_ua = $&bias"
  echo "bias_off_ua = $&bias_off_current"
  echo "cells_ua = $&cells"
  echo "cells_off_ua = $&cells_off_current"
  echo "buffer_ua = $&buffer"
  echo "bias_ok_v = $&ok_end"
  echo "bias_ok_off_v = $&ok_off"
  echo "startup_us = $&startup_us"
  echo "ok_delay_us = $&ok_delay"
  echo "vcm_early_en_v = $&vcm_early_end"
  echo "bias_ok_early_en_v = $&ok_early_end"
  echo "startup_early_en_us = $&startup_early_en_us"
  echo "start_node_v = $&start_end"

* TAILS OF EVERY CELL
* Vds of XMT1 (sp) and XMT2 (sn) of each cell, all under one name.
  meas tran tail avg v(xin_a.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xin_a.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xin_b.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xin_b.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xterm_1.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xterm_1.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_2a.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_2a.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_2a.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_2a.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_2b.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_2b.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_2b.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_2b.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_4a.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_4a.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_4a.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_4a.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_4b.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xsense_4b.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_4b.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xreturn_4b.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xterm_5.xota.sp) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
  meas tran tail avg v(xterm_5.xota.sn) from=14u to=16u >> measures.log
  echo "tail_vds_v = $&tail"
end
.endc
.end
