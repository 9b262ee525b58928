Alrif output buffer alone: gain and output common mode into the ADC load with ideal bias currents
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* vbp comes from a kit diode of one unit carrying the unit's current, as
* the bias generator would give it.
Vdd vdd 0 {vdd}
Iunit_p vbp 0 9.5u
XMunit_p vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u      $ one vbp unit

* INPUT
* 1.4 V common mode, about vcm at tt, through 1 kohm per side.
Vcm cm 0 1.4
Vsp sp cm dc 0 ac 0.5
Esn sn cm cm sp 1
Rsp sp inp 1k
Rsn sn inn 1k

* BUFFER AND ADC LOAD
Vbuffer_supply vdd vdd_buffer 0
Xbuffer inp inn outp outn vbp vdd_buffer 0 buffer
Radcp outp adcp 100
Cadcp adcp 0 2p
Radcn outn adcn 100
Cadcn adcn 0 2p

.control
save inp inn outp outn xbuffer.ap xbuffer.an xbuffer.xp xbuffer.xn xbuffer.cp xbuffer.cn i(vbuffer_supply)

* OPERATING POINT
op
let output_cm = (v(outp) + v(outn))/2
let supply = i(vbuffer_supply)*1e6
let a_mid = (v(xbuffer.ap) + v(xbuffer.an))/2
let x_mid = (v(xbuffer.xp) + v(xbuffer.xn))/2
let c_mid = (v(xbuffer.cp) + v(xbuffer.cn))/2
echo "output_cm_v = $&output_cm"
echo "buffer_ua = $&supply"
echo "a_v = $&a_mid"
echo "x_v = $&x_mid"
echo "c_v = $&c_mid"

* GAIN AND BANDWIDTH
* Taken at the buffer's pins, across the 100 ohm and 2 pF of each side.
ac dec 50 10k 2g
let response = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain = response[0]
let target = gain - 3
let f3db = 0
meas ac f3db when response=$&target fall=1 >> measures.log
if f3db gt 0
  let bandwidth = f3db/1e6
  echo "gain_db = $&gain"
  echo "bandwidth_mhz = $&bandwidth"
else
  echo "error: the response never fell 3 dB below its 10 kHz gain"
end
.endc
.end
