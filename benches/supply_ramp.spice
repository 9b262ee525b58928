Alrif bias_ok against VDD: 1 ms ramps and a dip to 2.5 V with en high
.option method=gear reltol=1e-4

* SUPPLIES
* VDD rises from 0 over 1 ms, dips to 2.5 V and back over 50 us each way at
* 1.5 ms, and falls to 0 over 1 ms from 2 ms. VDDD and en stay at their level,
* which is the case of a supervisor that releases en_req too early.
.param vdip=2.5
Vvdd vdd_source 0 pwl(0 0 1m {vdd} 1.5m {vdd} 1.55m {vdip} 1.6m {vdd} 2m {vdd} 3m 0)
Rvdd vdd_source vdd 0.5
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 0.5
Ren vddd_source en 1k

* CONTROL AND BIAS
Xup_en en en_hv en_hvb vddd vdd 0 levelup
Xbias en_hv en_hvb vbn vbcn vbp vbcp vcm ok_hv vdd 0 bias
Xdown_ok ok_hv bias_ok vdd vddd 0 leveldown

* LOADS
* The gate loads of the twelve cells and the buffer on each bias line, and the
* vcm pin's own limit.
Cvbn vbn 0 2p
Cvbcn vbcn 0 2p
Cvbp vbp 0 2p
Cvbcp vbcp 0 2p
Cvcm vcm 0 10p
Cok bias_ok 0 10f
Xwen en_hv 0 cparasitic c=5f
Xwenb en_hvb 0 cparasitic c=5f
Xwok ok_hv 0 cparasitic c=5f

.control
save vdd vddd bias_ok vcm
tran 1u 3m 0 1u

* MEASURE PRESETS
* A failed measure keeps its old value, so each starts at 1e30 and is checked.
foreach name rise_time fall_time dip_min dip_vdd_min
  let $name = 1e30
end
let half = v(vddd)[0]/2
meas tran rise_time when v(bias_ok)=$&half rise=1 to=1.5m >> measures.log
meas tran fall_time when v(bias_ok)=$&half fall=last from=2m >> measures.log
meas tran dip_min min v(bias_ok) from=1.5m to=1.65m >> measures.log
meas tran dip_vdd_min min v(vdd) from=1.5m to=1.65m >> measures.log

let missing = 0
foreach name rise_time fall_time dip_min dip_vdd_min
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end

if missing = 0
  meas tran rise_vdd find v(vdd) at=$&rise_time >> measures.log
  meas tran fall_vdd find v(vdd) at=$&fall_time >> measures.log
  echo "ok_rise_vdd_v = $&rise_vdd"
  echo "ok_fall_vdd_v = $&fall_vdd"
  let ok_dip_min = dip_min
  let dip_vdd = dip_vdd_min
  echo "ok_dip_min_v = $&ok_dip_min"
  echo "dip_vdd_v = $&dip_vdd"

* Where bias_ok falls during the dip, the VDD at that edge.
  let dip_fall = dip_min lt half
  echo "ok_dip_falls = $&dip_fall"
end
.endc
.end
