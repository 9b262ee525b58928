Alrif bias generator alone: vcm and the bias current with the devices of a gmcell on its outputs
.option method=gear reltol=1e-4

* SUPPLY AND ENABLE
* VDD ramps over 2 us and en rises at 4 us, at VDD level as the level shifter drives it.
Vdd vdd 0 pwl(0 0 2u {vdd})
Vsupply vdd vdd_bias 0
Ven en 0 pwl(0 0 4u 0 4.1u {vdd})
Venb enb 0 pwl(0 {vdd} 4u {vdd} 4.1u 0)
Xbias en enb vbn vbcn vbp vbcp vcm bias_ok vdd_bias 0 bias

* LOADS
* A tail, an NMOS cascode, a vbp unit and a PMOS cascode of a gmcell, with
* 2 pF on each line for the other gates and the wires of the filter.
Vunit_n unit_n 0 1.0
XMunit_n unit_n vbn 0 0 sg13_hv_nmos w=104u l=2u ng=12 as=52p ad=52p ps=209u pd=209u   $ one tail
Vcas_n cas_n 0 1.5
XMcas_n cas_n vbcn tail_n 0 sg13_hv_nmos w=40u l=0.5u ng=4 as=20p ad=20p ps=82u pd=82u   $ one NMOS cascode
Vtail_n tail_n 0 0.6
Vunit_p unit_p 0 1.5
XMunit_p unit_p vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u      $ one vbp unit, as XM3
Vcas_p cas_p 0 1.5
XMcas_p cas_p vbcp load_p vdd sg13_hv_pmos w=20u l=1u ng=2 as=10p ad=10p ps=42u pd=42u   $ one PMOS cascode
Vload_p load_p 0 {vdd - 0.4}
Cvbn vbn 0 2p
Cvbcn vbcn 0 2p
Cvbp vbp 0 2p
Cvbcp vbcp 0 2p
Cvcm vcm 0 10p
Cok bias_ok 0 10f

.control
save vcm bias_ok i(vunit_p) i(vunit_n) i(vsupply)
tran 20n 12u 0 20n

* A failed measure keeps its old value, so each starts at 1e30 and is checked.
foreach name vcm_end ok_end unit_p_on unit_n_on supply_on
  let $name = 1e30
end
meas tran vcm_end avg v(vcm) from=10u to=12u >> measures.log
meas tran ok_end avg v(bias_ok) from=10u to=12u >> measures.log
meas tran unit_p_on avg i(vunit_p) from=10u to=12u >> measures.log
meas tran unit_n_on avg i(vunit_n) from=10u to=12u >> measures.log
meas tran supply_on avg i(vsupply) from=10u to=12u >> measures.log

let missing = 0
foreach name vcm_end ok_end unit_p_on unit_n_on supply_on
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end
if missing = 0
  let ib = unit_p_on*1e6
  let tail = -unit_n_on*1e6
  let supply = supply_on*1e6
  echo "vcm_v = $&vcm_end"
  echo "bias_ok_v = $&ok_end"
  echo "ib_ua = $&ib"
  echo "tail_ua = $&tail"
  echo "bias_ua = $&supply"
end
.endc
.end
