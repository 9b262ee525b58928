bias generator testbench
* SUPPLY AND ENABLE
Vdd vdd 0 dc {vdd} PWL(0 0 5u {vdd})
Vbias vdd vddb 0
Vcells vdd vddc 0
Ven enx 0 PWL(0 0 10u 0 10.02u {vdd})
Venb enbx 0 PWL(0 0 5u {vdd} 10u {vdd} 10.02u 0)
Ren enx en 1k
Renb enbx enb 1k

* BIAS WITH ITS LOAD
Xbias en enb vbn vbcn vbp vbcp vcm bias_ok vddb 0 bias
Cvcm vcm 0 10p
Cok bias_ok 0 10f
Xg1 vcm vcm o1p o1n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg2 vcm vcm o2p o2n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg3 vcm vcm o3p o3n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg4 vcm vcm o4p o4n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg5 vcm vcm o5p o5n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg6 vcm vcm o6p o6n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg7 vcm vcm o7p o7n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg8 vcm vcm o8p o8n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg9 vcm vcm o9p o9n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg10 vcm vcm o10p o10n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg11 vcm vcm o11p o11n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Xg12 vcm vcm o12p o12n vcm vbn vbcn vbp vbcp vddc 0 gmcell
Cl1 o1p o1n 2p
Cl2 o2p o2n 2p
Cl3 o3p o3n 2p
Cl4 o4p o4n 2p
Cl5 o5p o5n 2p
Cl6 o6p o6n 2p
Cl7 o7p o7n 2p
Cl8 o8p o8n 2p
Cl9 o9p o9n 2p
Cl10 o10p o10n 2p
Cl11 o11p o11n 2p
Cl12 o12p o12n 2p

* REFERENCE DEVICES
* The buffer repeats the vbp device, so its current is the figure ib_ua.
Vrp refp 0 1.5
XMRP refp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u
Vrn refn 0 1.0
XMRN refn vbn 0 0 sg13_hv_nmos w=26u l=2u ng=3 as=13p ad=13p ps=53u pd=53u

* SECOND BIAS, EN ARRIVING WITH VDD
Vdd2 vdd2 0 PWL(0 0 5u {vdd})
Xbias2 vdd2 0 vbn2 vbcn2 vbp2 vbcp2 vcm2 bias_ok2 vdd2 0 bias
Cvcm2 vcm2 0 10p
Cok2 bias_ok2 0 10f

.option method=gear reltol=1e-4
.control
save vdd vcm vbn vbp bias_ok vcm2 bias_ok2 vbias#branch vcells#branch vdd2#branch vrp#branch vrn#branch
tran 10n 40u
meas tran bias_off avg i(vbias) from=8u to=10u
meas tran cells_off avg i(vcells) from=8u to=10u
meas tran bias_on avg i(vbias) from=35u to=40u
meas tran cells_on avg i(vcells) from=35u to=40u
meas tran ib avg i(vrp) from=35u to=40u
meas tran ibn avg i(vrn) from=35u to=40u
meas tran vcm_end avg v(vcm) from=35u to=40u
meas tran ok_end avg v(bias_ok) from=35u to=40u
meas tran ok_off max v(bias_ok) from=8u to=10u
meas tran vcm2_end avg v(vcm2) from=35u to=40u
meas tran ok2_end avg v(bias_ok2) from=35u to=40u
let half = vdd[length(vdd) - 1] / 2
meas tran t_ok when v(bias_ok)=half rise=1 from=10u
let band = 0.01 * vcm_end
let late = abs(v(vcm) - vcm_end) gt band
let t_vcm = vecmax(time * late)
let band2 = 0.01 * vcm2_end
let late2 = abs(v(vcm2) - vcm2_end) gt band2
let t_vcm2 = vecmax(time * late2)
let vcm_v = vcm_end
let ib_ua = ib * 1e6
let ibn_ua = -ibn * 1e6
let bias_ua = bias_on * 1e6
let bias_off_ua = abs(bias_off) * 1e6
let cells_ua = cells_on * 1e6
let cells_off_ua = abs(cells_off) * 1e6
let bias_ok_v = ok_end
let bias_ok_off_v = ok_off
let startup_us = (t_vcm - 10.02e-6) * 1e6
let ok_delay_us = (t_ok - 10.02e-6) * 1e6
let vcm_early_en_v = vcm2_end
let bias_ok_early_en_v = ok2_end
let startup_early_en_us = t_vcm2 * 1e6
print vcm_v ib_ua ibn_ua bias_ua bias_off_ua cells_ua cells_off_ua bias_ok_v bias_ok_off_v startup_us ok_delay_us vcm_early_en_v bias_ok_early_en_v startup_early_en_us
.endc
.end
