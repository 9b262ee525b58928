Alrif output buffer: gain, bandwidth into the ADC load and headroom at the signal peak
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Vbias_supply vdd vdd_bias 0
Xbias vdd 0 vbn vbcn vbp vbcp vcm bias_ok vdd_bias 0 bias
Cvcm vcm 0 10p
Cok bias_ok 0 10f
Xwvbp vbp 0 cparasitic c=40f

* INPUT
* 0.15 V peak differential at 200 kHz from 2 us, common mode at vcm, through
* 1 kohm per side.
Ecm cm 0 vcm 0 1
Vsp sp cm dc 0 ac 0.5 sin(0 0.075 200k 2u)
Esn sn cm cm sp 1
Rsp sp inp 1k
Rsn sn inn 1k

* BUFFER AND ADC LOAD
Vbuffer_supply vdd vdd_buffer 0
Xbuffer inp inn outp outn vbp vdd_buffer 0 buffer
Xwoutp outp 0 cparasitic c=10f
Xwoutn outn 0 cparasitic c=10f
Radcp outp adcp 100
Cadcp adcp 0 2p
Radcn outn adcn 100
Cadcn adcn 0 2p

.control
save vdd inp inn outp outn xbuffer.ap xbuffer.an xbuffer.xp xbuffer.xn xbuffer.cp xbuffer.cn i(vbuffer_supply)

* GAIN AND BANDWIDTH
* Taken at the buffer's output pins, across the 100 ohm and 2 pF of each side.
ac dec 50 10k 2g
let response = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_db = response[0]
let target = gain_db - 3
let f3db = 0
meas ac f3db when response=$&target fall=1 >> measures.log
let bandwidth_mhz = f3db/1e6
echo "gain_db = $&gain_db"
if f3db gt 0
  echo "bandwidth_mhz = $&bandwidth_mhz"
end

* HEADROOM AT THE SIGNAL PEAK
* The input followers' current sources have vdd - a and the level-shift sinks
* c. The followers have a (XM1), vdd - x (XDN), vdd - out (XMN) and out (XMP).
tran 10n 12u
let window = time ge 2u
let outside = 10*(1 - window)
let source_p = v(vdd) - v(xbuffer.ap)
let source_n = v(vdd) - v(xbuffer.an)
let buffer_vsd_peak_v = vecmin(source_p*window + outside)
if vecmin(source_n*window + outside) lt buffer_vsd_peak_v
  let buffer_vsd_peak_v = vecmin(source_n*window + outside)
end
let buffer_sink_vds_peak_v = vecmin(v(xbuffer.cp)*window + outside)
if vecmin(v(xbuffer.cn)*window + outside) lt buffer_sink_vds_peak_v
  let buffer_sink_vds_peak_v = vecmin(v(xbuffer.cn)*window + outside)
end
let buffer_follower_vds_peak_v = 10
foreach node xbuffer.ap xbuffer.an outp outn
  let least = vecmin(v($node)*window + outside)
  if least lt buffer_follower_vds_peak_v
    let buffer_follower_vds_peak_v = least
  end
end
foreach node xbuffer.xp xbuffer.xn outp outn
  let least = vecmin((v(vdd) - v($node))*window + outside)
  if least lt buffer_follower_vds_peak_v
    let buffer_follower_vds_peak_v = least
  end
end
let output_cm_v = (v(outp)[0] + v(outn)[0])/2
let buffer_ua = i(vbuffer_supply)[0]*1e6
let input_peak_v = vecmax((v(inp) - v(inn))*window)

print buffer_vsd_peak_v buffer_sink_vds_peak_v buffer_follower_vds_peak_v output_cm_v buffer_ua input_peak_v
.endc
.end
