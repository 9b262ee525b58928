Alrif level shifters: levels, delays, static current and supply-absent states
.option method=gear reltol=1e-4

* SUPPLIES
Vdd_up vdd_up 0 {vdd}
Vddd_up vddd_up 0 {vddd}
Vdd_down vdd_down 0 {vdd}
Vddd_down vddd_down 0 {vddd}

* INPUTS
* Both inputs rise at 200 ns, fall at 700 ns and rise again at 1200 ns.
Vup_source up_source 0 pulse(0 {vddd} 200n 3n 3n 497n 1000n)
Rup_source up_source up_in 1k
Vdown_source down_source 0 pulse(0 {vdd} 200n 3n 3n 497n 1000n)
Rdown_source down_source down_in 1k

* SHIFTERS UNDER TEST
Xup up_in up_out up_outb vddd_up vdd_up 0 levelup
Cup_out up_out 0 2p
Cup_outb up_outb 0 2p
Xdown down_in down_out vdd_down vddd_down 0 leveldown
Cdown_out down_out 0 10f

* VDDD ABSENT
* vddd collapses after in has gone high, and in follows it down, so the latch must be reset without VDDD.
Vdd_up_off vdd_up_off 0 {vdd}
Vddd_up_off vddd_up_off 0 pwl(0 {vddd} 300n {vddd} 700n 0)
Rup_off vddd_up_off up_off_in 1k
Xup_off up_off_in up_off_out up_off_outb vddd_up_off vdd_up_off 0 levelup
Cup_off_out up_off_out 0 2p
Cup_off_outb up_off_outb 0 2p

* VDD ABSENT
* The input is held at the vddd level to stand for a dead driver that no longer pulls low.
Vdd_down_off vdd_down_off 0 0
Vddd_down_off vddd_down_off 0 {vddd}
Rdown_off vddd_down_off down_off_in 1k
Xdown_off down_off_in down_off_out vdd_down_off vddd_down_off 0 leveldown
Cdown_off_out down_off_out 0 10f

.control
save up_in up_out up_outb down_in down_out up_off_out up_off_outb down_off_out vdd_up vddd_up
+ i(Vdd_up) i(Vddd_up) i(Vdd_down) i(Vddd_down) i(Vdd_up_off) i(Vddd_up_off) i(Vdd_down_off) i(Vddd_down_off)
tran 0.1n 1700n 0 1n

let supply_high = v(vdd_up)[0]
let supply_low = v(vddd_up)[0]
let half_high = supply_high/2
let half_low = supply_low/2

* MEASURE PRESETS
* Measures go to measures.log in the run folder, to keep their names out of the figures.
* A failed measure keeps the value it had, so every one starts at 1e30 and is checked afterwards.
foreach name up_low_first up_low_second up_high_first up_high_second down_low_first down_low_second down_high_first down_high_second up_off_level up_off_outb_level down_off_level
  let $name = 1e30
end
foreach name up_rise_first up_fall up_rise_second down_rise_first down_fall down_rise_second up_rise_edge up_fall_edge upb_rise_edge upb_fall_edge i_up_vdd_low i_up_vdd_high i_up_vddd_low i_up_vddd_high i_down_vdd_low i_down_vdd_high i_down_vddd_low i_down_vddd_high i_up_off_vdd i_down_off_vddd
  let $name = 1e30
end

* LEVELS
meas tran up_low_first max v(up_out) from=100n to=200n >> measures.log
meas tran up_low_second max v(up_out) from=1100n to=1200n >> measures.log
meas tran up_high_first min v(up_out) from=600n to=700n >> measures.log
meas tran up_high_second min v(up_out) from=1600n to=1700n >> measures.log
meas tran down_low_first max v(down_out) from=100n to=200n >> measures.log
meas tran down_low_second max v(down_out) from=1100n to=1200n >> measures.log
meas tran down_high_first min v(down_out) from=600n to=700n >> measures.log
meas tran down_high_second min v(down_out) from=1600n to=1700n >> measures.log
meas tran up_off_level max v(up_off_out) from=1500n to=1700n >> measures.log
meas tran up_off_outb_level min v(up_off_outb) from=1500n to=1700n >> measures.log
meas tran down_off_level max v(down_off_out) from=1500n to=1700n >> measures.log

* DELAYS AT 50 PERCENT
meas tran up_rise_first trig v(up_in) val=$&half_low rise=1 targ v(up_out) val=$&half_high rise=1 >> measures.log
meas tran up_fall trig v(up_in) val=$&half_low fall=1 targ v(up_out) val=$&half_high fall=1 >> measures.log
meas tran up_rise_second trig v(up_in) val=$&half_low rise=2 targ v(up_out) val=$&half_high rise=2 >> measures.log
meas tran down_rise_first trig v(down_in) val=$&half_high rise=1 targ v(down_out) val=$&half_low rise=1 >> measures.log
meas tran down_fall trig v(down_in) val=$&half_high fall=1 targ v(down_out) val=$&half_low fall=1 >> measures.log
meas tran down_rise_second trig v(down_in) val=$&half_high rise=2 targ v(down_out) val=$&half_low rise=2 >> measures.log

* OUTPUT EDGES INTO 2 PF
let low_edge = 0.1*supply_high
let high_edge = 0.9*supply_high
meas tran up_rise_edge trig v(up_out) val=$&low_edge rise=1 targ v(up_out) val=$&high_edge rise=1 >> measures.log
meas tran up_fall_edge trig v(up_out) val=$&high_edge fall=1 targ v(up_out) val=$&low_edge fall=1 >> measures.log
meas tran upb_rise_edge trig v(up_outb) val=$&low_edge rise=1 targ v(up_outb) val=$&high_edge rise=1 >> measures.log
meas tran upb_fall_edge trig v(up_outb) val=$&high_edge fall=1 targ v(up_outb) val=$&low_edge fall=1 >> measures.log

* STATIC CURRENT
* Averages taken late in each state, after every edge has settled.
meas tran i_up_vdd_low avg i(Vdd_up) from=100n to=200n >> measures.log
meas tran i_up_vdd_high avg i(Vdd_up) from=600n to=700n >> measures.log
meas tran i_up_vddd_low avg i(Vddd_up) from=100n to=200n >> measures.log
meas tran i_up_vddd_high avg i(Vddd_up) from=600n to=700n >> measures.log
meas tran i_down_vdd_low avg i(Vdd_down) from=100n to=200n >> measures.log
meas tran i_down_vdd_high avg i(Vdd_down) from=600n to=700n >> measures.log
meas tran i_down_vddd_low avg i(Vddd_down) from=100n to=200n >> measures.log
meas tran i_down_vddd_high avg i(Vddd_down) from=600n to=700n >> measures.log
meas tran i_up_off_vdd avg i(Vdd_up_off) from=1500n to=1700n >> measures.log
meas tran i_down_off_vddd avg i(Vddd_down_off) from=1500n to=1700n >> measures.log

* MISSING MEASURES
let missing = 0
foreach name up_low_first up_low_second up_high_first up_high_second down_low_first down_low_second down_high_first down_high_second up_off_level up_off_outb_level down_off_level up_rise_first up_fall up_rise_second down_rise_first down_fall down_rise_second up_rise_edge up_fall_edge upb_rise_edge upb_fall_edge i_up_vdd_low i_up_vdd_high i_up_vddd_low i_up_vddd_high i_down_vdd_low i_down_vdd_high i_down_vddd_low i_down_vddd_high i_up_off_vdd i_down_off_vddd
  let value = $name
  if value ge 1e29
    echo "error: measure $name found no point"
    let missing = missing + 1
  end
end

* WORST FIGURES
let up_high = min(up_high_first, up_high_second)
let up_low = max(up_low_first, up_low_second)
let down_high = min(down_high_first, down_high_second)
let down_low = max(down_low_first, down_low_second)
let up_delay = max(max(up_rise_first, up_fall), up_rise_second)*1e9
let down_delay = max(max(down_rise_first, down_fall), down_rise_second)*1e9
let up_edge = max(max(up_rise_edge, up_fall_edge), max(upb_rise_edge, upb_fall_edge))*1e9
let static = max(max(max(abs(i_up_vdd_low), abs(i_up_vdd_high)), max(abs(i_up_vddd_low), abs(i_up_vddd_high))), max(max(abs(i_down_vdd_low), abs(i_down_vdd_high)), max(abs(i_down_vddd_low), abs(i_down_vddd_high))))
let static = max(static, max(abs(i_up_off_vdd), abs(i_down_off_vddd)))*1e9

* Round the levels to 1 uV, so a clean rail prints as 0 and not as a value of order 1e-12.
foreach name up_high up_low down_high down_low up_off_level up_off_outb_level down_off_level
  let $name = floor($name*1e6 + 0.5)/1e6
end

if missing = 0
  echo "up_high_v = $&up_high"
  echo "up_low_v = $&up_low"
  echo "up_delay_ns = $&up_delay"
  echo "up_edge_ns = $&up_edge"
  echo "down_high_v = $&down_high"
  echo "down_low_v = $&down_low"
  echo "down_delay_ns = $&down_delay"
  echo "static_na = $&static"
  echo "up_off_v = $&up_off_level"
  echo "up_off_outb_v = $&up_off_outb_level"
  echo "down_off_v = $&down_off_level"
end
.endc
.end
