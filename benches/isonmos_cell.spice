Alrif isolated NMOS test cell: follower Vgs against its source voltage
.option reltol=1e-4

* FOLLOWER
* The drawn follower and a kit NMOS of the same size with its bulk on vss each
* carry 50 uA while the gate is swept, so their sources rise from vss. Each
* drain, and the box's ring with it, follows its source 1.0 V higher up to vdd,
* so that only the bulk moves Vgs.
Vin in 0 0
Xdut in out vdd 0 isonmos
Iout out 0 50u
Bdd vdd 0 v=min(v(out)+1.0, {vdd})
XMref drain_ref in out_ref 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=11.4u pd=10.8u
Iref out_ref 0 50u
Bref drain_ref 0 v=min(v(out_ref)+1.0, {vdd})

.control
save in out out_ref
dc vin 0 3.6 5m
let vgs = v(in) - v(out)
let vgs_ref = v(in) - v(out_ref)

* A failed measure keeps its old value, so each starts at 1e30 and is checked.
foreach name low high low_ref high_ref
  let $name = 1e30
end
meas dc low find vgs when v(out)=0.5 >> measures.log
meas dc high find vgs when v(out)=1.8 >> measures.log
meas dc low_ref find vgs_ref when v(out_ref)=0.5 >> measures.log
meas dc high_ref find vgs_ref when v(out_ref)=1.8 >> measures.log

let missing = 0
foreach name low high low_ref high_ref
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end
if missing = 0
  let shift = (high - low)*1e3
  let shift_ref = (high_ref - low_ref)*1e3
  echo "vgs_v = $&low"
  echo "vgs_shift_mv = $&shift"
  echo "vgs_shift_substrate_mv = $&shift_ref"
end
.endc
.end
