Alrif leveldown alone: output levels and delay into 10 fF
.option method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* INPUT
* in rises at 100 ns and falls at 300 ns, at VDD level as the bias drives bias_ok.
Vsource source 0 pulse(0 {vdd} 100n 3n 3n 197n 400n)
Rsource source in 1k
Xdown in out vdd vddd 0 leveldown
Cout out 0 10f

.control
save in out vdd vddd
tran 0.1n 400n 0 1n

let half_high = v(vdd)[0]/2
let half_low = v(vddd)[0]/2

* A failed measure keeps its old value, so each starts at 1e30 and is checked.
foreach name low_end high_end rise fall
  let $name = 1e30
end
meas tran low_end max v(out) from=50n to=100n >> measures.log
meas tran high_end min v(out) from=250n to=300n >> measures.log
meas tran rise trig v(in) val=$&half_high rise=1 targ v(out) val=$&half_low rise=1 >> measures.log
meas tran fall trig v(in) val=$&half_high fall=1 targ v(out) val=$&half_low fall=1 >> measures.log

let missing = 0
foreach name low_end high_end rise fall
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end
if missing = 0
  let delay = max(rise, fall)*1e9
  echo "high_v = $&high_end"
  echo "low_v = $&low_end"
  echo "delay_ns = $&delay"
end
.endc
.end
