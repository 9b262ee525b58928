gmcell testbench
* SUPPLY AND BIAS
Vdd vdd 0 dc {vdd} PWL(0 0 2u {vdd})
Vcell vdd vddc 0
Xbias vdd 0 vbn vbcn vbp vbcp vcm bias_ok vdd 0 bias
Cok bias_ok 0 10f

* INPUTS
Ecmp cmp 0 vcm 0 1
Ecmn cmn 0 vcm 0 1
Vinp srcp cmp dc 0 ac 0.5
Vinn srcn cmn dc 0 ac -0.5
Rsp srcp inp 10k
Rsn srcn inn 10k

* CELL AND LOAD
Xdut inp inn outp outn vcm vbn vbcn vbp vbcp vddc 0 gmcell
Clp outp 0 1p
Cln outn 0 1p
Ip 0 outp dc 0 ac 0
In 0 outn dc 0 ac 0

* SIGNAL PEAK AT BOTH INPUT COMMON-MODE ENDS
* 0.15 V peak differential at 200 kHz from 25 us, the swing that the cells see
* in the filter. A 20 kohm rppd across the outputs of each cell stands for its
* node and holds the output swing near the input swing, as the ladder does at
* 200 kHz.
Elow cmlow 0 vcm 0 1
Vlow_shift cmlow_shifted cmlow -0.1
Vlowp lowsp cmlow_shifted sin(0 0.075 200k 25u)
Elown lowsn cmlow_shifted cmlow_shifted lowsp 1
Rlowp lowsp lowp 10k
Rlown lowsn lown 10k
Xlow lowp lown lowoutp lowoutn vcm vbn vbcn vbp vbcp vdd 0 gmcell
XRlow lowoutp lowoutn 0 rppd w=1u l=77u b=0   $ 20 kohm, about 1/Gm
Clowp lowoutp 0 1p
Clown lowoutn 0 1p

Ehigh cmhigh 0 vcm 0 1
Vhigh_shift cmhigh_shifted cmhigh 0.1
Vhighp highsp cmhigh_shifted sin(0 0.075 200k 25u)
Ehighn highsn cmhigh_shifted cmhigh_shifted highsp 1
Rhighp highsp highp 10k
Rhighn highsn highn 10k
Xhigh highp highn highoutp highoutn vcm vbn vbcn vbp vbcp vdd 0 gmcell
XRhigh highoutp highoutn 0 rppd w=1u l=77u b=0   $ 20 kohm, about 1/Gm
Chighp highoutp 0 1p
Chighn highoutn 0 1p

* GM AT THE SIGNAL PEAK
* 0.3 V peak differential at 200 kHz from 25 us, the largest swing that a cell
* sees near the corner. The outputs are held at vcm through zero-volt sources,
* so the fundamental of the output current over input is the large-signal Gm.
Elarge cmlarge 0 vcm 0 1
Vlargep largesp cmlarge sin(0 0.15 200k 25u)
Elargen largesn cmlarge cmlarge largesp 1
Rlargep largesp largep 10k
Rlargen largesn largen 10k
Xlarge largep largen largeoutp largeoutn vcm vbn vbcn vbp vbcp vdd 0 gmcell
Vlargeoutp largeoutp cmlarge 0
Vlargeoutn largeoutn cmlarge 0

.option method=gear reltol=1e-4
.control
save vdd vcm outp outn inp inn vcell#branch v(xdut.xota.sp) v(xdut.xota.sn) lowp lown highp highn
+ v(xlow.xota.sp) v(xlow.xota.sn) v(xhigh.xota.sp) v(xhigh.xota.sn)
+ largep largen vlargeoutp#branch vlargeoutn#branch
tran 20n 30u
let icell = i(vcell)
meas tran cell_a avg icell from=25u to=30u
meas tran cm_p avg v(outp) from=25u to=30u
meas tran cm_n avg v(outn) from=25u to=30u
meas tran vcm_end avg v(vcm) from=25u to=30u
meas tran tail_v min v(xdut.xota.sp) from=25u to=30u
let cell_ua = cell_a * 1e6
let out_cm_v = (cm_p + cm_n) / 2
let vcm_v = vcm_end
let tail_vds_v = tail_v
print cell_ua out_cm_v vcm_v tail_vds_v

* Least tail Vds over the last period of the tone
let window = time ge 25u
let outside = 10 * (1 - window)
let tail_vds_cm_v = vecmin(v(xlow.xota.sp) * window + outside)
print tail_vds_cm_v
let tail_vds_cm_v = vecmin(v(xlow.xota.sn) * window + outside)
print tail_vds_cm_v
let tail_vds_cm_v = vecmin(v(xhigh.xota.sp) * window + outside)
print tail_vds_cm_v
let tail_vds_cm_v = vecmin(v(xhigh.xota.sn) * window + outside)
print tail_vds_cm_v
let input_peak_v = vecmax((v(lowp) - v(lown)) * window)
meas tran low_cm_p avg v(lowp) from=25u to=30u >> measures.log
meas tran low_cm_n avg v(lown) from=25u to=30u >> measures.log
let input_cm_shift_v = (low_cm_p + low_cm_n)/2 - vcm_end
print input_peak_v input_cm_shift_v

* Fundamentals over the period from 25 us to 30 us; a measure that fails keeps
* its old value, so each starts at 1e30.
let large_i = (i(vlargeoutp) - i(vlargeoutn))/2
let large_v = v(largep) - v(largen)
let large_phase = 2*pi*200k*(time - 25u)
let large_i_sin = large_i*sin(large_phase)
let large_i_cos = large_i*cos(large_phase)
let large_v_sin = large_v*sin(large_phase)
let large_v_cos = large_v*cos(large_phase)
foreach name i_sin i_cos v_sin v_cos
  let $name = 1e30
  meas tran $name integ large_$name from=25u to=30u >> measures.log
end
let found = (i_sin lt 1e29) and (i_cos lt 1e29) and (v_sin lt 1e29) and (v_cos lt 1e29)
if found
  let gm_peak_us = sqrt(i_sin^2 + i_cos^2)/sqrt(v_sin^2 + v_cos^2)*1e6
  print gm_peak_us
else
  echo "error: the fundamentals of the large-signal Gm found no point"
end

* Gain with open outputs, then output resistance by current injection.
ac lin 1 10 10
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
alter vinp acmag = 0
alter vinn acmag = 0
alter ip acmag = 0.5e-9
alter in acmag = -0.5e-9
ac lin 1 10 10
let rout = mag(v(outp) - v(outn)) / 0.5e-9
let gm_rout = ac1.gain
let gm_us = ac1.gain / rout * 1e6
let rout_mohm = rout / 1e6
print gm_us gm_rout rout_mohm
.endc
.end
