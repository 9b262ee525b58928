Alrif into the ADC sampler: settling at the end of each track after a reset to either rail
.include cells/gyrator.spice
.include cells/alrif.spice
.param code=3 tolerance=1e-4
.csparam tolerance={tolerance}
.option method=gear reltol=1e-4 klu

* Three copies of the filter share the input and the control pins. Copy ref
* drives a continuous 2 pF per side and gives the settled output. Copies low and
* high drive the sampler, whose capacitors are reset to vss or to vdd in every
* hold. The filter's own start-up response is the same in all three, so it
* drops out of the error and the run needs only a few tracks.

* SUPPLIES
* One vdd source per copy, so that no copy's supply current reaches another.
Vvdd_ref vdd_ref_source 0 {vdd}
Rvdd_ref vdd_ref_source vdd_ref 0.5
Vvdd_low vdd_low_source 0 {vdd}
Rvdd_low vdd_low_source vdd_low 0.5
Vvdd_high vdd_high_source 0 {vdd}
Rvdd_high vdd_high_source vdd_high 0.5
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 0.5
Vrail rail 0 {vdd}

* CONTROL PINS
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4)}
Ren vddd en 1k
Btrim0 trim0_source 0 v = v(vddd_source)*bit0
Rtrim0 trim0_source trim0 1k
Btrim1 trim1_source 0 v = v(vddd_source)*bit1
Rtrim1 trim1_source trim1 1k
Btrim2 trim2_source 0 v = v(vddd_source)*bit2
Rtrim2 trim2_source trim2 1k
Rrange range 0 1k

* FILTERS
Xref inp inn outp_ref outn_ref vcm_ref en trim2 trim1 trim0 range ok_ref vdd_ref vddd 0 alrif
Xlow inp inn outp_low outn_low vcm_low en trim2 trim1 trim0 range ok_low vdd_low vddd 0 alrif
Xhigh inp inn outp_high outn_high vcm_high en trim2 trim1 trim0 range ok_high vdd_high vddd 0 alrif
Cvcm_ref vcm_ref 0 10p
Cvcm_low vcm_low 0 10p
Cvcm_high vcm_high 0 10p
Cok_ref ok_ref 0 10f
Cok_low ok_low 0 10f
Cok_high ok_high 0 10f

* SIGNAL SOURCE
* 300 mVpp differential at 200 kHz through 1 kohm per side, common mode from
* the reference copy's vcm pin. The phase puts the output's peak, where the
* sides lie furthest apart, among the measured tracks.
Ecm cm 0 vcm_ref 0 1
Vsp sp cm dc 0 sin(0 0.075 200k 0 0 77)
Esn sn cm cm sp 1
Rsp sp inp 1k
Rsn sn inn 1k

* CONTINUOUS LOAD
Radcp_ref outp_ref adcp_ref 100
Cadcp_ref adcp_ref 0 2p
Radcn_ref outn_ref adcn_ref 100
Cadcn_ref adcn_ref 0 2p

* SAMPLER TIMING
* 10 MS/s: the track switch closes at 100 ns and opens at 150 ns with 2 ns
* edges, and the reset switch closes between 162 and 188 ns of each period.
Vtrack track 0 pulse(0 1 100n 2n 2n 48n 100n)
Vreset reset 0 pulse(0 1 160n 2n 2n 26n 100n)

* SAMPLERS
* Each switch is 100 ohm when on, with a linear conductance ramp over its edge.
Bswp_low outp_low adcp_low i = (v(outp_low) - v(adcp_low))*(v(track)*1e-2 + 1e-12)
Bswn_low outn_low adcn_low i = (v(outn_low) - v(adcn_low))*(v(track)*1e-2 + 1e-12)
Brsp_low adcp_low 0 i = v(adcp_low)*v(reset)*1e-2
Brsn_low adcn_low 0 i = v(adcn_low)*v(reset)*1e-2
Cadcp_low adcp_low 0 2p
Cadcn_low adcn_low 0 2p

Bswp_high outp_high adcp_high i = (v(outp_high) - v(adcp_high))*(v(track)*1e-2 + 1e-12)
Bswn_high outn_high adcn_high i = (v(outn_high) - v(adcn_high))*(v(track)*1e-2 + 1e-12)
Brsp_high adcp_high rail i = (v(adcp_high) - v(rail))*v(reset)*1e-2
Brsn_high adcn_high rail i = (v(adcn_high) - v(rail))*v(reset)*1e-2
Cadcp_high adcp_high 0 2p
Cadcn_high adcn_high 0 2p

.control
save adcp_ref adcn_ref adcp_low adcn_low adcp_high adcn_high
+ xref.n5p xref.n5n xlow.n5p xlow.n5n xhigh.n5p xhigh.n5n
+ xlow.xterm_5.xota_sp xlow.xterm_5.xota_sn xlow.xl4.xsense_b.xota_sp xlow.xl4.xsense_b.xota_sn
+ xhigh.xterm_5.xota_sp xhigh.xterm_5.xota_sn xhigh.xl4.xsense_b.xota_sp xhigh.xl4.xsense_b.xota_sn
+ vdd_low_source vddd_source i(vvdd_low) i(vvddd)

* OPERATING POINT
* Gmin and source stepping. The pseudo-transient from rest, which the psrr
* bench tries first, ran for over 15 minutes here at ss_hot with three copies
* of the filter, while gmin stepping converged at every corner and code.
optran 0 1 1 100n 10u 0

* TRACKS
* The tolerance is a parameter so that one run can show that a ten times tighter
* tolerance leaves the error where it is.
option reltol=$&tolerance
tran 0.5n 0.7u 0 2n
rusage time

* SAMPLES
* The error of each sample is read at the end of its track, as the switch
* starts to open, against the continuous load at the same instant. The first
* two tracks let the kicks of the first resets die out.
let lsb = 1.2/4096
let vref = v(adcp_ref) - v(adcn_ref)
let vlow = v(adcp_low) - v(adcn_low)
let vhigh = v(adcp_high) - v(adcn_high)
let error_low = 0
let error_high = 0
let missing = 0
let track = 3
while track < 7
  let instant = track*100n + 50n
  let found_ref = 1e30
  let found_low = 1e30
  let found_high = 1e30
  meas tran found_ref find vref at=$&instant
  meas tran found_low find vlow at=$&instant
  meas tran found_high find vhigh at=$&instant
  if found_ref ge 1e29 | found_low ge 1e29 | found_high ge 1e29
    let missing = missing + 1
  end
  let step_low = abs(found_low - found_ref)/lsb
  let step_high = abs(found_high - found_ref)/lsb
  echo "track $&track low $&step_low high $&step_high"
  if step_low gt error_low
    let error_low = step_low
  end
  if step_high gt error_high
    let error_high = step_high
  end
  let track = track + 1
end

* N5 AND ITS TAILS
* Over the same tracks, the common mode of n5 against the reference copy's,
* and the least Vds of the tails of xterm_5 and l4's sense_b.
let window = time ge 250e-9
let cm_ref = (v(xref.n5p) + v(xref.n5n))/2
let cm_low = (v(xlow.n5p) + v(xlow.n5n))/2 - cm_ref
let cm_high = (v(xhigh.n5p) + v(xhigh.n5n))/2 - cm_ref
let n5_excursion_low_mv = vecmax(abs(cm_low)*window)*1e3
let n5_excursion_high_mv = vecmax(abs(cm_high)*window)*1e3
let tail = 10
foreach node xlow.xterm_5.xota_sp xlow.xterm_5.xota_sn xlow.xl4.xsense_b.xota_sp xlow.xl4.xsense_b.xota_sn xhigh.xterm_5.xota_sp xhigh.xterm_5.xota_sn xhigh.xl4.xsense_b.xota_sp xhigh.xl4.xsense_b.xota_sn
  let least = vecmin(v($node)*window + 10*(1 - window))
  if least lt tail
    let tail = least
  end
end

* POWER WITH THE SAMPLER
* From vdd of the copy whose sampler is reset to vss, which recharges the
* capacitors from its own supply, and a third of the shared vddd.
foreach name supply_vdd current_vdd supply_vddd current_vddd
  let $name = 1e30
end
meas tran supply_vdd avg v(vdd_low_source) from=250n to=650n
meas tran current_vdd avg i(vvdd_low) from=250n to=650n
meas tran supply_vddd avg v(vddd_source) from=250n to=650n
meas tran current_vddd avg i(vvddd) from=250n to=650n
foreach name supply_vdd current_vdd supply_vddd current_vddd
  let value = $name
  if value ge 1e29
    let missing = missing + 1
  end
end
let sampler_power_mw = -(supply_vdd*current_vdd + supply_vddd*current_vddd/3)*1e3

if missing = 0
  echo "sample_error_vss_lsb = $&error_low"
  echo "sample_error_vdd_lsb = $&error_high"
  let n5_excursion_mv = n5_excursion_low_mv
  if n5_excursion_high_mv gt n5_excursion_mv
    let n5_excursion_mv = n5_excursion_high_mv
  end
  echo "n5_excursion_vss_mv = $&n5_excursion_low_mv"
  echo "n5_excursion_vdd_mv = $&n5_excursion_high_mv"
  echo "n5_excursion_mv = $&n5_excursion_mv"
  echo "n5_tail_vds_v = $&tail"
  echo "sampler_power_mw = $&sampler_power_mw"
else
  echo "error: $&missing measures found no point"
end
.endc
.end
