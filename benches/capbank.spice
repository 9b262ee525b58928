Alrif capacitor bank: differential node capacitance per code and switch loss at 2 MHz
.param code=3 range=0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}
.option method=gear reltol=1e-4 klu
.csparam supply={vdd}

* SUPPLIES
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 0.5

* TRIM PINS AND SHIFTERS
* Driven from vddd through 1 kohm, as the control logic would drive them.
Vtrim0 trim0_source 0 {vddd*bit0}
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 {vddd*bit1}
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 {vddd*bit2}
Rtrim2 trim2_source trim2 1k
Xup_t0 trim0 t0 t0b vddd vdd 0 levelup
Xup_t1 trim1 t1 t1b vddd vdd 0 levelup
Xup_t2 trim2 t2 t2b vddd vdd 0 levelup
Xwt0 t0 0 cparasitic c=30f
Xwt1 t1 0 cparasitic c=30f
Xwt2 t2 0 cparasitic c=30f

* RANGE PIN, SHIFTER AND UNIT GATES
Vrange range_source 0 {vddd*range}
Rrange range_source range 1k
Xup_r range r rb vddd vdd 0 levelup
Xand_r0 r t0 r0 r0b vdd 0 andgate
Xand_r1 r t1 r1 r1b vdd 0 andgate
Xand_r2 r t2 r2 r2b vdd 0 andgate
Xwr r 0 cparasitic c=30f
Xwr0 r0 0 cparasitic c=30f
Xwr1 r1 0 cparasitic c=30f
Xwr2 r2 0 cparasitic c=30f

* LINE PROBES
* Extraction renames the devices inside a drawn bank, so the trim and range
* lines are read on small gates of the deck's own.
Xprobe_t0 0 t0 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xprobe_t1 0 t1 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xprobe_t2 0 t2 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xprobe_r 0 r 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xprobe_r0 0 r0 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xprobe_r1 0 r1 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xprobe_r2 0 r2 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* BIAS
Xbias vdd 0 vbn vbcn vbp vbcp vcm bias_ok vdd 0 bias
Cvcm vcm 0 10p
Cok bias_ok 0 10f

* MIDDLE NODE AS IN THE FILTER
* The two return cells drive the node with their inputs held at vcm, and the
* two sense cells read it into banks of their own, so no gyrator loop closes
* and the node's admittance is its capacitance and loss alone. A 20 kohm rppd
* (about 1/Gm) across each sense output gives it the DC path that the ladder
* would, without which the operating point fails.
Xreturn_2b vcm vcm n3p n3n vcm vbn vbcn vbp vbcp vdd 0 gmcell
Xreturn_4a vcm vcm n3p n3n vcm vbn vbcn vbp vbcp vdd 0 gmcell
Xsense_2b n3n n3p n2p n2n vcm vbn vbcn vbp vbcp vdd 0 gmcell
Xsense_4a n3p n3n n4p n4n vcm vbn vbcn vbp vbcp vdd 0 gmcell
Xc3 n3p n3n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_c3
Xcl2 n2p n2n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_cl
Xcl4 n4p n4n t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_cl
XRn2 n2p n2n 0 rppd w=1u l=77u b=0   $ 20 kohm
XRn4 n4p n4n 0 rppd w=1u l=77u b=0   $ 20 kohm
Xwn3p n3p 0 cparasitic c=20f
Xwn3n n3n 0 cparasitic c=20f
Xwn2p n2p 0 cparasitic c=15f
Xwn2n n2n 0 cparasitic c=15f
Xwn4p n4p 0 cparasitic c=15f
Xwn4n n4n 0 cparasitic c=15f
Imiddlep 0 n3p dc 0 ac 0.5
Imiddlen 0 n3n dc 0 ac -0.5

* MIDDLE BANK ALONE
* Held at vcm through 1 Mohm on each side, because the range switches of a
* floating bank leave the operating point undefined. The resistors' 0.5 uS of
* differential conductance is taken off its admittance.
Rbankp vcm bankp 1meg
Rbankn vcm bankn 1meg
Xbank bankp bankn t0 t1 t2 r rb r0 r0b r1 r1b r2 r2b 0 capbank_c3
Ibankp 0 bankp dc 0 ac 0.5
Ibankn 0 bankn dc 0 ac -0.5

.control
* OPERATING POINT
* Gmin stepping and source stepping first, then a pseudo-transient with the
* supplies ramped over 5 us, as in the filter's AC benches. With the range
* section in place the plain solve failed on some codes. Each case starts from
* reset, because after a pseudo-transient ngspice keeps the sources at the
* start of the ramp, and a reset drops the optran setting, so it is given again.
let pi2f = 2*pi*2e6
set middle3 = 0
set range0_code0 = 0
set range0_code3 = 0
set range0_code7 = 0
foreach range 0 1
foreach code 3 0 7
  alterparam range=$range
  alterparam code=$code
  reset
  optran 0 1 1 10n 20u 5u

* ADMITTANCE AT 2 MHZ
* C = Im(Y)/(2 pi f), Y the differential current over the differential voltage.
  ac lin 1 2meg 2meg

* SHIFTED TRIM AND RANGE LEVELS
* A latch left between its states by the operating point would read as a
* wrong code, so every line must lie within 10% of its rail. The lines are
* read at the operating point of the ac above, as the gate voltages of the
* deck's own probe devices, so the check and the measurement share one
* operating point.
  let bits = vector(3)
  let bits[0] = $code - 2*floor($code/2)
  let bits[1] = floor($code/2) - 2*floor($code/4)
  let bits[2] = floor($code/4)
  let line_t0 = @n.xprobe_t0.nsg13_hv_nmos[vgs]
  let line_t1 = @n.xprobe_t1.nsg13_hv_nmos[vgs]
  let line_t2 = @n.xprobe_t2.nsg13_hv_nmos[vgs]
  let line_r = @n.xprobe_r.nsg13_hv_nmos[vgs]
  let line_r0 = @n.xprobe_r0.nsg13_hv_nmos[vgs]
  let line_r1 = @n.xprobe_r1.nsg13_hv_nmos[vgs]
  let line_r2 = @n.xprobe_r2.nsg13_hv_nmos[vgs]
  let error0 = abs(line_t0 - bits[0]*supply)
  let error1 = abs(line_t1 - bits[1]*supply)
  let error2 = abs(line_t2 - bits[2]*supply)
  let errorr = abs(line_r - $range*supply)
  let errorr0 = abs(line_r0 - $range*bits[0]*supply)
  let errorr1 = abs(line_r1 - $range*bits[1]*supply)
  let errorr2 = abs(line_r2 - $range*bits[2]*supply)
  let limit = 0.1*supply
  let wrong = (error0 gt limit) or (error1 gt limit) or (error2 gt limit) or (errorr gt limit)
  let wrong = wrong or (errorr0 gt limit) or (errorr1 gt limit) or (errorr2 gt limit)
  set wrong = $&wrong
  if $wrong
    echo "error: trim or range lines at range $range code $code are wrong"
  end

  let ymiddle = 0.5/(v(n3p) - v(n3n))
  let ybank = 0.5/(v(bankp) - v(bankn)) - 0.5e-6
  let cmiddle = imag(ymiddle)/pi2f*1e12
  let cbank = imag(ybank)/pi2f*1e12
  if $wrong = 0
    if $range = 0
      echo "c_code{$code}_pf = $&cmiddle"
      echo "bank_c_code{$code}_pf = $&cbank"
      let design = 7.958*(0.754 + 0.082*$code)
      let ratio = cmiddle/design
      echo "c_code{$code}_ratio = $&ratio"
      if $code = 0
        set range0_code0 = $&cmiddle
      end
      if $code = 3
        let load = cmiddle - cbank
        echo "load_c_pf = $&load"
        set middle3 = $&cmiddle
        set range0_code3 = $&cmiddle
      end
      if $code = 7
        set range0_code7 = $&cmiddle
      end
      if $code <> 3
        if $middle3 > 0
          let code_ratio = cmiddle/$middle3
          echo "c_code{$code}_over_code3 = $&code_ratio"
        end
      end
      if $code = 7
        let bank_q = imag(ybank)/real(ybank)
        let node_q = imag(ymiddle)/real(ymiddle)
        let esr = real(1/ybank)
        echo "bank_q_code7 = $&bank_q"
        echo "node_q_code7 = $&node_q"
        echo "bank_esr_code7_ohm = $&esr"
      end
    end

* RANGE 1 AGAINST RANGE 0
* Printed only where the range-0 run of the same code gave its figure.
    if $range = 1
      echo "c_range1_code{$code}_pf = $&cmiddle"
      let reference = 0
      if $code = 0
        let reference = $range0_code0
      end
      if $code = 3
        let reference = $range0_code3
      end
      if $code = 7
        let reference = $range0_code7
      end
      if reference > 0
        let range_ratio = cmiddle/reference
        echo "range_ratio_code{$code} = $&range_ratio"
      end
      if $code = 7
        let bank_q = imag(ybank)/real(ybank)
        let esr = real(1/ybank)
        echo "bank_q_range1_code7 = $&bank_q"
        echo "bank_esr_range1_code7_ohm = $&esr"
      end
    end
  end
  destroy all
end
end
.endc
.end
