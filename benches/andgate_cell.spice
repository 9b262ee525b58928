Alrif AND gate alone: break-before-make dead time into the switch and clamp loads
.option method=gear reltol=1e-4

* SUPPLY AND INPUTS
* range rises at 20 ns and falls at 120 ns with 1 ns edges, the trim bit held high.
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
Vb b 0 {vdd}
Xgate a b y yb vdd 0 andgate

* LOADS
* Bit 2's range switch gates over the five banks with their wire on y, its
* plate clamp gates on yb.
Xswitch y 0 cparasitic c=0.8p
Xclamp yb 0 cparasitic c=0.15p

.control
save y yb
tran 10p 220n 0 50p

* A device below 0.4 V on its gate is taken as off, under the hv NMOS threshold
* at every corner, for the switch whose source sits at the node common mode too.
let off = 0.4

* A failed measure keeps its old value, so each starts at 1e30 and is checked.
foreach name clamp_off_up switch_on_up switch_off_down clamp_on_down
  let $name = 1e30
end
meas tran clamp_off_up when v(yb)=off fall=1 td=15n >> measures.log
meas tran switch_on_up when v(y)=off rise=1 td=15n >> measures.log
meas tran switch_off_down when v(y)=off fall=1 td=115n >> measures.log
meas tran clamp_on_down when v(yb)=off rise=1 td=115n >> measures.log

let missing = 0
foreach name clamp_off_up switch_on_up switch_off_down clamp_on_down
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end
if missing = 0
  let dead_up = (switch_on_up - clamp_off_up)*1e9
  let dead_down = (clamp_on_down - switch_off_down)*1e9
  let delay_up = (switch_on_up - 20.5n)*1e9
  let delay_down = (switch_off_down - 120.5n)*1e9
  echo "dead_up_ns = $&dead_up"
  echo "dead_down_ns = $&dead_down"
  echo "delay_up_ns = $&delay_up"
  echo "delay_down_ns = $&delay_down"
end
.endc
.end
