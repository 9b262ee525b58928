Alrif levelup alone: output levels and delay into 2 pF
.option method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* INPUT
* in rises at 100 ns and falls at 400 ns, at VDDD level as the logic drives en and trim.
Vsource source 0 pulse(0 {vddd} 100n 3n 3n 297n 600n)
Rsource source in 1k
Xup in out outb vddd vdd 0 levelup
Cout out 0 2p
Coutb outb 0 2p

.control
save in out outb vdd vddd
tran 0.1n 600n 0 1n

let half_high = v(vdd)[0]/2
let half_low = v(vddd)[0]/2

* A failed measure keeps its old value, so each starts at 1e30 and is checked.
foreach name low_end high_end outb_low outb_high rise fall rise_b fall_b
  let $name = 1e30
end
meas tran low_end max v(out) from=50n to=100n >> measures.log
meas tran high_end min v(out) from=350n to=400n >> measures.log
meas tran outb_low max v(outb) from=350n to=400n >> measures.log
meas tran outb_high min v(outb) from=50n to=100n >> measures.log
meas tran rise trig v(in) val=$&half_low rise=1 targ v(out) val=$&half_high rise=1 >> measures.log
meas tran fall trig v(in) val=$&half_low fall=1 targ v(out) val=$&half_high fall=1 >> measures.log
meas tran fall_b trig v(in) val=$&half_low rise=1 targ v(outb) val=$&half_high fall=1 >> measures.log
meas tran rise_b trig v(in) val=$&half_low fall=1 targ v(outb) val=$&half_high rise=1 >> measures.log

let missing = 0
foreach name low_end high_end outb_low outb_high rise fall rise_b fall_b
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end
if missing = 0
  let high = min(high_end, outb_high)
  let low = max(low_end, outb_low)
  let delay = max(max(rise, fall), max(rise_b, fall_b))*1e9
  echo "high_v = $&high"
  echo "low_v = $&low"
  echo "delay_ns = $&delay"
end
.endc
.end
