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

.option method=gear reltol=1e-4
.control
save vdd vcm outp outn inp inn vcell#branch v(xdut.xota.sp) v(xdut.xota.sn)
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
