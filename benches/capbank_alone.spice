* Alrif capacitor bank alone at 2 MHz, shared by the decks of the three drawn sizes
.param code=3 range=0
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}
.param vnode = 1.3
.csparam node_cpar={cpar}

.option reltol=1e-4

* TRIM AND RANGE LINES
* At VDD levels from DC sources through 1 kohm, as the control drives them.
Vt0 t0_source 0 {vdd*bit0}
Rt0 t0_source t0 1k
Vt1 t1_source 0 {vdd*bit1}
Rt1 t1_source t1 1k
Vt2 t2_source 0 {vdd*bit2}
Rt2 t2_source t2 1k
Vr r_source 0 {vdd*range}
Rr r_source r 1k
Vrb rb_source 0 {vdd*(1 - range)}
Rrb rb_source rb 1k
Vr0 r0_source 0 {vdd*range*bit0}
Rr0 r0_source r0 1k
Vr0b r0b_source 0 {vdd*(1 - range*bit0)}
Rr0b r0b_source r0b 1k
Vr1 r1_source 0 {vdd*range*bit1}
Rr1 r1_source r1 1k
Vr1b r1b_source 0 {vdd*(1 - range*bit1)}
Rr1b r1b_source r1b 1k
Vr2 r2_source 0 {vdd*range*bit2}
Rr2 r2_source r2 1k
Vr2b r2b_source 0 {vdd*(1 - range*bit2)}
Rr2b r2b_source r2b 1k

* BANKS
* The deck that includes this one places the drawn bank (Xdrawn on dp and dm,
* Xdrawn_cm on cp and cm) and the parametric schematic bank (Xreference on rp
* and rm, Xreference_cm on sp and sm), and gives the node parasitic cpar in
* pF. Each side is held at the node common mode through 1 Mohm, whose 0.5 uS
* of differential conductance is taken off the admittance. The d pair is
* driven differentially, the c pair in common mode.
Vnode node 0 {vnode}
Rdp node dp 1meg
Rdm node dm 1meg
Rcp node cp 1meg
Rcm node cm 1meg
Rrp node rp 1meg
Rrm node rm 1meg
Rsp node sp 1meg
Rsm node sm 1meg
Idp 0 dp dc 0 ac 0.5
Idm 0 dm dc 0 ac -0.5
Icp 0 cp dc 0 ac 1
Icm 0 cm dc 0 ac 1
Irp 0 rp dc 0 ac 0.5
Irm 0 rm dc 0 ac -0.5
Isp 0 sp dc 0 ac 1
Ism 0 sm dc 0 ac 1

.control
let pi2f = 2*pi*2e6
let cpar = node_cpar
let drawn = vector(12)
let reference = vector(12)
let index = 0
foreach range 0 1
foreach code 0 3 7 1 2 4
  alterparam range=$range
  alterparam code=$code
  reset
  ac lin 1 2meg 2meg

* C = Im(Y)/(2 pi f)
  let c_drawn = imag(0.5/(v(dp) - v(dm)) - 0.5e-6)/pi2f*1e12
  let c_reference = imag(0.5/(v(rp) - v(rm)) - 0.5e-6)/pi2f*1e12
  let drawn[index] = c_drawn
  let reference[index] = c_reference
  let match = c_drawn/c_reference
  if $range = 0
    echo "c_code{$code}_pf = $&c_drawn"
    echo "reference_c_code{$code}_pf = $&c_reference"
    echo "c_code{$code}_ratio = $&match"
  else
    echo "c_range1_code{$code}_pf = $&c_drawn"
    echo "reference_c_range1_code{$code}_pf = $&c_reference"
    echo "c_range1_code{$code}_ratio = $&match"
  end

* COMMON MODE, PER SIDE, AT CODE 0
  if $range = 0
    if $code = 0
      let cm_drawn = imag(1/v(cp) - 1e-6)/pi2f*1e12
      let cm_reference = imag(1/v(sp) - 1e-6)/pi2f*1e12
      echo "cm_code0_pf = $&cm_drawn"
      echo "reference_cm_code0_pf = $&cm_reference"
    end
  end
  let index = index + 1
  destroy ac1
end
end

* RATIOS
* drawn and reference hold range 0 at codes 0 3 7 1 2 4, then range 1. The
* range ratio is the node's, with the parasitics outside the bank that the
* range section doubles as well.
let up = drawn[2]/drawn[1]
let down = drawn[0]/drawn[1]
let reference_up = reference[2]/reference[1]
let reference_down = reference[0]/reference[1]
echo "c_code7_over_code3 = $&up"
echo "c_code0_over_code3 = $&down"
echo "reference_c_code7_over_code3 = $&reference_up"
echo "reference_c_code0_over_code3 = $&reference_down"
let ratio0 = (drawn[6] + cpar)/(drawn[0] + cpar)
let ratio3 = (drawn[7] + cpar)/(drawn[1] + cpar)
let ratio7 = (drawn[8] + cpar)/(drawn[2] + cpar)
echo "range_ratio_code0 = $&ratio0"
echo "range_ratio_code3 = $&ratio3"
echo "range_ratio_code7 = $&ratio7"
let ratio0 = (reference[6] + cpar)/(reference[0] + cpar)
let ratio3 = (reference[7] + cpar)/(reference[1] + cpar)
let ratio7 = (reference[8] + cpar)/(reference[2] + cpar)
echo "reference_range_ratio_code0 = $&ratio0"
echo "reference_range_ratio_code3 = $&ratio3"
echo "reference_range_ratio_code7 = $&ratio7"
.endc
