# Alrif

Alrif is a fifth-order Butterworth low-pass filter with a 2 MHz corner, built as
analog IP on IHP SG13G2 with the 3.3 V (sg13_hv) devices. It cleans current- and
voltage-sense signals before the ADC of a power-management chip, at 3.0 to 3.6 V
and -40 to 125 C.

The filter is a gm-C simulation of a doubly terminated LC ladder (three shunt
capacitors, two series inductors), so the passband keeps the ladder's low
sensitivity to element errors. Every transconductor is the same fully
differential cell of 50 uS, a source-degenerated NMOS pair with its own
proportional CMFB. Each floating inductor is a gyrator of four cells around one
capacitor bank. A 3-bit code switches capacitance at every node to trim the
corner, and a two-stage source follower per side drives the ADC's sampler: a
small PMOS follower on the last ladder node and a class-AB pair of followers
behind it, which source and sink the sampler's reset charge. The range pin
doubles every node capacitance at every code, which moves the corner to
1.0 MHz with the same trim code. The datasheet is
[doc/datasheet.md](doc/datasheet.md).

```
            +---------- gyrator L2 ---------+   +---------- gyrator L4 ---------+
 inp,inn    | sense a    x2     return a    |   | sense a    x4     return a    |
 --[gi x2]--+--> n1 --[gs]-->(CL2)--[gr]----+---+--> n3 --[gs]-->(CL4)--[gr]----+--> n5 --[buffer]--> outp,outn
            |   (C1)  <--[gs]--     --[gr]-->       (C3)  <--[gs]--     --[gr]-->   (C5)                (ADC, 2 pF/side)
          [gt1]                                                                   [gt5]

 bias (constant-gm, start-up, enable, vcm, bias_ok) -> vbn vbcn vbp vbcp vcm to every cell and the buffer
 levelup x5 (VDDD to VDD): en, trim[2:0], range   andgate x3: range AND trim bit   leveldown x1 (VDD to VDDD): bias_ok
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | VDD | differential input, common mode vcm +/- 0.1 V, 300 mVpp differential nominal |
| outp, outn | output | VDD | to the ADC's sampler (2 pF per side through about 100 ohm, reset to either rail), common mode about vcm (1.3 to 1.6 V) |
| vcm | output | VDD | common-mode reference for the driving stage, high impedance, at most 10 pF |
| en | input | VDDD | 1 runs the filter, 0 turns every current off |
| trim2, trim1, trim0 | input | VDDD | capacitor code trim[2:0], 3 is nominal, a higher code lowers the corner |
| range | input | VDDD | 0: corner 2.0 MHz; 1: corner 1.0 MHz, every node capacitance doubled at the same code |
| bias_ok | output | VDDD | 1 while the bias runs, 0 while en = 0 or VDD is absent |
| vdd | supply | | 3.0 to 3.6 V |
| vddd | supply | | 1.08 to 1.32 V |
| vss | ground | | |

## Results

Every row of the specification and of the project's own configuration, one line
a row with its worst value, as the CI sign-off run of commit 90561fa on a clean
clone printed it on 2026-12-26. Every configuration ended `SIGNOFF PASS`:
signoff/alrif.toml with 102 of 102 spec items and the four planted faults
(three in circuits, one in the logic) caught, and each drawn cell's own
configuration (gmcell, capbank_c1, capbank_cl, capbank_c3, bias, buffer,
levelup, leveldown, andgate and the isonmos test cell) with drc, lvs, pex, its
row and, where it has one, its planted fault. signoff/pending is empty. The
whole of .ci/run (521 tests passed) took 1502 s of wall time on 8 cores and
147 CPU-minutes of user time (`/usr/bin/time -v`, empty HOME); doc/ci_time.md
gives the CPU time of each bench. The commits after 90561fa change documents,
the pictures that they show and the results generator, and 0ad4fd0 makes
benches/run_deck.py take its fallback settings from the trim search instead of
repeating them. A second clean-clone run of 0ad4fd0 (empty HOME) also ended
`SIGNOFF PASS` for every configuration, with all 541 values of values.csv the
same as 90561fa's (1563 s wall, 152 CPU-minutes). aeb3808 changes only the
datasheet, design notes and the about text of one row (levelup_off); its
clean-clone run (empty HOME) ended `SIGNOFF PASS` for every configuration, 521
tests passed, and every table row of doc/results.md came out the same (1410 s
wall, 138 CPU-minutes).

The Netlist column names the drawn cells whose extracted netlists the bench
simulates in every position; for the whole filter that is every block. The model rows compare the
real-number model with that filter, logic_bench runs the RTL around the model, and logic_flow is the
routed alrif_ctrl. doc/results.md gives every value, corner by corner, and both
tables are generated from that run's `build/signoff/alrif/spec/values.csv` by
`python3 doc/results_table.py VALUES.csv RUN` (with `--full` for
doc/results.md); edit the generator, not the tables. The margin is the distance
to the nearer limit, in the row's unit.

| Row | Limit | Worst | Where | Margin | Status | Netlist | Run |
|---|---|---|---|---|---|---|---|
| function_typ | >= -0.5 <= 0.5 | -0.1612 dB | tt | 0.339 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| function_corners | >= -0.5 <= 0.5 | -0.2145 dB | ss_hot_lowres | 0.285 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| fc_trimmed | >= 1.84 <= 2.16 | 1.908 MHz | ss_hot | 0.0675 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| fc_untrimmed | reported | 1.591 to 2.475 MHz | ss_hot |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| dc_gain | >= -0.5 <= 0.5 | -0.2049 dB | ss_hot_lowres | 0.295 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| atten_10mhz | >= 45 | 69.51 dB | ss_hot_lowres | 24.5 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| psrr_1mhz | >= 40 | 65.89 dB | ss_cold | 25.9 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| thd_200k | <= -38 | -60.36 dBc | ss_cold | 22.4 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| gain_sigma_1mhz | <= 0.3 (sigma of 30) | 0.01855 dB | tt, sigma of 30 samples | 0.281 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| power | <= 8 | 5.056 mW | tt | 2.94 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| noise | <= 300 | 160.7 uV | ss_hot | 139 | met (stretch) | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| cmfb_stability | >= 45 | 79.59 deg | ss_hot_lowres | 34.6 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| bias_startup | <= 20 | 3.923 us | ss_cold | 16.1 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| model_fc | <= 3 | 0.1844 % | ss_hot | 2.82 | met | model and extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| logic_bench | <= 0 | 0 | tt | 0 | met | model and RTL | CI, 90561fa |
| logic_reset | <= 0 | 0 | tt | 0 | met | model and RTL | CI, 90561fa |
| logic_setup | >= 0 | 12 ns | tt | 12 | met | routed layout | CI, 90561fa |
| logic_hold | >= 0 | 0.0807 ns | tt | 0.0807 | met | routed layout | CI, 90561fa |
| logic_route | <= 0 | 0 | tt | 0 | met | routed layout | CI, 90561fa |
| function_cm_range | >= -0.5 <= 0.5 | -0.2635 dB | ss_hot_lowres dcm=0.1 | 0.236 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | 1.907 MHz | ss_hot dcm=0.1 | 0.0675 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| dc_gain_cm_range | >= -0.5 <= 0.5 | -0.2532 dB | ss_hot_lowres dcm=0.1 | 0.247 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| trim_code | reported | 1 to 6 | ss_cold |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| trim_range_up | >= 1.24 | 1.318 | ff_cold | 0.0778 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| trim_range_down | <= 0.76 | 0.7578 | ff_cold | 0.00216 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| vcm | >= 1.1 <= 1.6 | 1.587 V | ss_hot_lowres | 0.0131 | met | extracted gmcell, banks, bias, buffer, leveldown and levelup | CI, 90561fa |
| buffer_headroom | >= 0.45 | 0.6076 V | ss_hot_lowres | 0.158 | met | extracted gmcell, banks, bias, buffer, leveldown and levelup | CI, 90561fa |
| buffer_sink_headroom | >= 0.2 | 0.461 V | ss_cold | 0.261 | met | extracted gmcell, banks, bias, buffer, leveldown and levelup | CI, 90561fa |
| gm_range | >= 42 <= 60 | 44.11 uS | ss_hot | 2.11 | met | extracted gmcell and bias | CI, 90561fa |
| cell_current | >= 55 <= 170 | 67.79 uA | ss_cold | 12.8 | met | extracted gmcell and bias | CI, 90561fa |
| tail_headroom_cm_range | >= 0.2 | 0.21 V | ss_cold | 0.01 | met | extracted gmcell and bias | CI, 90561fa |
| gm_rout | >= 400 | 1730 | ss_hot_lowres | 1.33e+03 | met | extracted gmcell and bias | CI, 90561fa |
| bank_code0 | >= 5.2 <= 6.8 | 6.588 pF | ss_hot | 0.212 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| bank_code3 | >= 6.9 <= 9 | 8.754 pF | ss_hot | 0.246 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| bank_code7 | >= 9.2 <= 12 | 11.64 pF | ss_hot | 0.36 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| bank_step_down | >= 0.74 <= 0.77 | 0.7604 | ff_cold | 0.00964 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| bank_step_up | >= 1.3 <= 1.35 | 1.32 | ss_hot_lowres | 0.02 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| bank_q | >= 100 | 149.1 | ss_hot | 49.1 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| buffer_gain | >= -0.3 <= 0 | -0.1746 dB | ss_hot_lowres | 0.125 | met | extracted bias and buffer | CI, 90561fa |
| buffer_bandwidth | >= 20 | 101.7 MHz | ss_hot | 81.7 | met | extracted bias and buffer | CI, 90561fa |
| buffer_headroom_peak | >= 0.45 | 0.5268 V | ss_hot_lowres | 0.0768 | met | extracted bias and buffer | CI, 90561fa |
| buffer_headroom_peak_mismatch | >= 0.45 | 0.5216 V | ss_hot_lowres sample 4 | 0.0716 | met | extracted bias and buffer | CI, 90561fa |
| buffer_sink_headroom_peak | >= 0.2 | 0.3639 V | ss_cold | 0.164 | met | extracted bias and buffer | CI, 90561fa |
| buffer_sink_headroom_peak_mismatch | >= 0.2 | 0.3383 V | ss_cold sample 3 | 0.138 | met | extracted bias and buffer | CI, 90561fa |
| buffer_follower_headroom_peak | >= 0.45 | 1.211 V | ff_cold | 0.761 | met | extracted bias and buffer | CI, 90561fa |
| output_cm | reported | 1.284 to 1.596 V | ff_cold |  | reported | extracted bias and buffer | CI, 90561fa |
| start_clear | <= 0.3 | 0.03483 V | ff_cold | 0.265 | met | extracted gmcell, banks, bias, buffer, leveldown and levelup | CI, 90561fa |
| psrr_mismatch | >= 40 | 59.73 dB | ss_cold sample 5 | 19.7 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| cm_gain_1mhz | <= -6 | -27.6 dB | ss_cold | 21.6 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| rppd_noise | >= 0.9 <= 1.1 | 1 | tt | 0.1 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| levelup_high | >= 2.7 | 3 V | ss_cold | 0.3 | met | extracted leveldown and levelup | CI, 90561fa |
| levelup_low | <= 0.3 | 0 V | tt | 0.3 | met | extracted leveldown and levelup | CI, 90561fa |
| levelup_delay | <= 20 | 11.15 ns | ss_hot | 8.85 | met | extracted leveldown and levelup | CI, 90561fa |
| levelup_off | <= 0.3 | 0 V | tt | 0.3 | met | extracted leveldown and levelup | CI, 90561fa |
| leveldown_high | >= 0.972 | 1.08 V | ss_cold | 0.108 | met | extracted leveldown and levelup | CI, 90561fa |
| leveldown_low | <= 0.108 | 0 V | tt | 0.108 | met | extracted leveldown and levelup | CI, 90561fa |
| leveldown_off | <= 0.108 | 0 V | tt | 0.108 | met | extracted leveldown and levelup | CI, 90561fa |
| levelup_high_vdd_max | >= 3.24 | 3.6 V | ss_cold vdd=3.6 vddd=1.08 | 0.36 | met | extracted leveldown and levelup | CI, 90561fa |
| levelup_low_vdd_max | <= 0.36 | 0 V | ss_cold vdd=3.6 vddd=1.08 | 0.36 | met | extracted leveldown and levelup | CI, 90561fa |
| leveldown_high_vdd_max | >= 0.972 | 1.08 V | ss_cold vdd=3.6 vddd=1.08 | 0.108 | met | extracted leveldown and levelup | CI, 90561fa |
| fc_trim_boundary | >= 1.84 <= 2.16 | 1.863 MHz | ss_hot cscale=1.026 | 0.0232 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| fc_trim_boundary_code | >= 1 <= 1 | 1 | ss_hot cscale=1.026 | 0 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| tail_headroom | >= 0.3 | 0.3284 V | ss_cold | 0.0284 | met | extracted gmcell, banks, bias, buffer, leveldown and levelup | CI, 90561fa |
| tail_headroom_mismatch | >= 0.3 | 0.3153 V | ss_cold sample 2 | 0.0153 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| buffer_headroom_mismatch | >= 0.45 | 0.5974 V | ss_hot_lowres sample 9 | 0.147 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| psrr_signal_path | >= -1 <= 1 | -0.2556 dB | ss_hot signal=1 | 0.744 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| noise_signal_path | >= -1 <= 1 | -0.2559 dB | ss_hot | 0.744 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| bias_ok_rise_vdd | <= 3 | 0.8362 V | ss_cold | 2.16 | met | extracted bias, leveldown and levelup | CI, 90561fa |
| bias_ok_fall_vdd | <= 3 | 0.6635 V | ff_cold | 2.34 | met | extracted bias, leveldown and levelup | CI, 90561fa |
| model_fc_code0 | <= 3 | 0.1969 % | ss_hot | 2.8 | met | model and extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| model_fc_code7 | <= 3 | 0.1514 % | ss_hot | 2.85 | met | model and extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| model_fc_range1 | <= 3 | 0.5292 % | ss_hot_lowres | 2.47 | met | model and extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| model_dc_gain | >= -0.5 <= 0.5 | -0.2048 dB | ss_hot_lowres | 0.295 | met | model and extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| model_dc_gain_match | <= 0.1 | 0.001414 dB | ss_cold | 0.0986 | met | model and extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| fc_range1 | >= 0.92 <= 1.08 | 0.9491 MHz | ss_hot | 0.0291 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| range_ratio | >= 1.97 <= 2.03 | 2.01 | ss_hot | 0.0202 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| dc_gain_range1 | >= -0.5 <= 0.5 | -0.2049 dB | ss_hot_lowres | 0.295 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| atten_5mhz_range1 | >= 45 | 69.53 dB | ss_hot_lowres | 24.5 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| fc_trim_boundary_range1 | >= 0.92 <= 1.08 | 0.9262 MHz | ss_hot cscale=1.026 | 0.00621 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| gain_sigma_500k_range1 | <= 0.3 (sigma of 10) | 0.02442 dB | tt, sigma of 10 samples | 0.276 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| psrr_range1 | >= 40 | 74.72 dB | ff_cold range=1 | 34.7 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| psrr_range1_mismatch | >= 40 | 59.55 dB | ss_cold range=1 sample 9 | 19.5 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| psrr_signal_path_range1 | >= -1 <= 1 | -0.2643 dB | ss_hot range=1 signal=1 | 0.736 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| thd_range1 | <= -38 | -60.33 dBc | ss_cold range=1 | 22.3 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| power_range1 | reported | 5.056 to 5.056 mW | tt range=1 |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| bank_range_ratio_code0 | >= 1.98 <= 2.02 | 1.991 | ss_hot_lowres | 0.0114 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| bank_range_ratio_code3 | >= 1.98 <= 2.02 | 1.998 | ss_hot_lowres | 0.018 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| bank_range_ratio_code7 | >= 1.98 <= 2.02 | 2.004 | ff_cold | 0.0162 | met | extracted gmcell, banks, andgate, bias and levelup | CI, 90561fa |
| range_gain_up | >= -0.5 <= 0.5 | -0.2096 dB | ss_hot_lowres | 0.29 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| range_gain_down | >= -0.5 <= 0.5 | -0.2086 dB | ss_hot_lowres | 0.291 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| range_settle_up | <= 10 | 1.203 us | ss_hot | 8.8 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| range_settle_down | <= 10 | 0.6685 us | ss_hot | 9.33 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| range_cm_excursion_up | <= 150 | 91.07 mV | ss_hot_lowres | 58.9 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| range_cm_excursion_down | <= 150 | 105.1 mV | ff_cold | 44.9 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| noise_range1 | <= 300 | 103.7 uV | tt range=1 | 196 | met (stretch) | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| noise_signal_path_range1 | >= -1 <= 1 | -0.1846 dB | tt range=1 | 0.815 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vss_tt | <= 0.5 | 0.01673 LSB | tt code=0 | 0.483 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vdd_tt | <= 0.5 | 0.03686 LSB | tt code=0 | 0.463 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_n5_excursion_tt | reported | 8.188 to 14.88 mV | tt code=3 |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_tail_headroom_tt | >= 0.15 | 0.3694 V | tt code=0 | 0.219 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vss_slow | <= 0.5 | 0.01946 LSB | ss_hot code=0 | 0.481 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vdd_slow | <= 0.5 | 0.04233 LSB | ss_cold code=0 | 0.458 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_n5_excursion_slow | reported | 9.269 to 15.99 mV | ss_cold code=1 |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_tail_headroom_slow | >= 0.15 | 0.2983 V | ss_cold code=0 | 0.148 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vss_ff_cold | <= 0.5 | 0.01434 LSB | ff_cold code=0 | 0.486 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vdd_ff_cold | <= 0.5 | 0.01877 LSB | ff_cold code=0 | 0.481 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_n5_excursion_ff_cold | reported | 5.739 to 16.09 mV | ff_cold code=6 |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_tail_headroom_ff_cold | >= 0.15 | 0.3358 V | ff_cold code=0 | 0.186 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vss_ss_hot_lowres | <= 0.5 | 0.01638 LSB | ss_hot_lowres code=0 | 0.484 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_error_vdd_ss_hot_lowres | <= 0.5 | 0.01331 LSB | ss_hot_lowres code=0 | 0.487 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_n5_excursion_ss_hot_lowres | reported | 7.346 to 17.85 mV | ss_hot_lowres code=5 |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_tail_headroom_ss_hot_lowres | >= 0.15 | 0.5045 V | ss_hot_lowres code=0 | 0.354 | met | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |
| sampler_power | reported | 5.207 to 5.207 mW | tt code=3 |  | reported | extracted gmcell, banks, andgate, bias, buffer, leveldown and levelup | CI, 90561fa |

## Drawn cells

Every block of the filter is laid out, each by a short klayout.db script on
one module of drawing primitives (layout/primitives.py: boxes, vias, kit
PCells, tracks, ties and the kit's isolation box). `make extracted` draws every
GDS, extracts it with capacitance only and merges the parallel fingers of
Magic's netlist into one instance each, leaving out the dummies whose every
terminal sits on one supply. Every bench of the filter simulates those
netlists in every position (twelve gmcells, five banks, the bias, five level
shifters up and one down, three AND gates and the buffer), and signoff's lvs
and pex hold them to the layout.

| Cell | Drawn by | Size (um) | area_um2 |
|---|---|---|---|
| gmcell | layout/gmcell.py | 38.0 x 157.25 | 5975.5 |
| capbank_c1 (C1 and C5) | layout/capbank.py | 140.5 x 97.0 | 13628 |
| capbank_cl (CL2 and CL4) | layout/capbank.py | 281.8 x 97.0 | 27333 |
| capbank_c3 | layout/capbank.py | 323.2 x 101.0 | 32645 |
| bias | layout/bias.py | 59.6 x 102.9 | 6133.4 |
| buffer | layout/buffer.py | 104.8 x 72.0 | 7545.6 |
| levelup | layout/levelshift.py | 31.6 x 46.1 | 1455.5 |
| leveldown | layout/levelshift.py | 9.6 x 19.6 | 188.3 |
| andgate | layout/andgate.py | 24.76 x 28.41 | 703.4 |
| isonmos (test cell, not in the filter) | layout/isonmos.py | 7.50 x 13.21 | 99.1 |

The five banks take 114567 um2 together, against 0.12 mm2 in the plan.

- gmcell: the input pair is one row of separate islands in the order A B B A,
  with a dummy at each end, and the split tails are interdigitated in two rows
  with dummies. The degeneration strings stand side by side between dummy
  strips, and the cascodes and loads are mirrored about the cell's axis. The
  CMFB's pairs and tails are common-centroid.
- Banks: each size is one array of eight MIM rows, p and m rows alternating.
  The units of each bit are split symmetrically about the array's axis and
  spread over the rows, the fixed halves are antiparallel pieces in every row,
  and the floating range parts sit at the row ends with their plates
  alternating sides. Every top plate is on the node and every bottom plate on
  a switch. The switches sit under the bottom rows, vss tracks shield the
  switched nets from each other, and vss Metal5 strips run above and below
  the array.
- Bias: the constant-gm core's unit and K = 4 devices share one row in common
  centroid with dummies at both ends, the other NMOS (cascode bias, vcm
  replica, start-up, enable and bias_ok) stand in a second row, and the PMOS
  mirror and the start-up pull-up stack sit in the n-well above. The
  reference, Rcm and Rx strips stand side by side between a dummy rppd and a
  dummy rhigh strip.
- Buffer: the n side is the mirror image of the p side. From the bottom up
  stand the output pair, the level shift, the sinks with their diode at the
  axis, and the input followers with their sources and the sink bias's vbp
  unit. Each isolated NMOS (XMN, XDN) sits in its own isolation box with its
  p-well on its source and the ring on vdd, and each PMOS of the signal path
  in its own n-well on its source. The inputs enter at the top and the outputs
  leave at the bottom, about 50 um apart, on wide Metal2 and Metal3.
- Level shifters and AND gates: rows of small devices over their ties;
  levelup's reset diodes each sit in a well of their own.
- isonmos is the test cell on which an NMOS in the kit's isolation box was
  first shown to extract with its bulk on its own p-well (drc, lvs and pex in
  signoff/isonmos.toml).
- Every dummy has its gate and both diffusions on one net, so LVS drops it.

The sizes that a planted fault changes sit in tables of .param lines:
cells/capbank_sizes.spice, from which layout/capbank.py types out the banks'
schematic cells and draws them, and cells/bias_sizes.spice, which the bias
schematic includes and layout/bias.py reads.

![gmcell layout](doc/gmcell_layout.png)

![bank layouts, C1 at the bottom, then CL and C3](doc/capbank_layout.png)

![bias layout](doc/bias_layout.png)

![buffer layout](doc/buffer_layout.png)

![levelup and leveldown layouts](doc/levelshift_layout.png)

![AND gate layout](doc/andgate_layout.png)

Each drawn cell has a configuration of its own (signoff/CELL.toml for gmcell,
capbank_c1, capbank_cl, capbank_c3, bias, buffer, levelup, leveldown, andgate
and isonmos) with drc, lvs, pex and one row on that cell at tt, ss_hot and
ff_cold. `make rules` measures two of the kit's rules on every drawn GDS with
the project's own script, layout/rules.py: every N+ area outside a well
within 20 um of a substrate tie (LU.b), and the space beside wide metal. Both
must report zero.

## Model and control logic

model/alrif_model.sv is a real-number SystemVerilog model of the filter for the
chip's simulations. It reads its parameters from a file that the model bench
makes from the gmcell, capbank, buffer, bias and supply-ramp benches at the same
corner, and the bench compares its -3 dB corner with the transistors' at codes
0, 3 and 7 at both ranges (row model_fc and its project rows). Its range input
multiplies every node capacitance by the range ratio that the capbank bench
measured at the corner.

rtl/alrif_ctrl.sv is the 1.2 V control block: the trim and range register,
loaded together by trim_load, synchronisers for en_req and bias_ok, and ready
after 1024 settled cycles at 50 MHz. Its
self-checking testbench runs in Icarus around the model (logic_bench), and
flow/ takes it through the kit's stock OpenROAD flow with the slow and fast
Liberty corners and a 5% derate (logic_flow).

## Running it

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and
KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog 13, Yosys and
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3, GNU make,
and `signoff`, the sign-off command installed on the machine. `signoff run` prints a
verdict as its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on the open list in `signoff/pending`.

On a fresh machine with those tools, run the main job (the function bench at tt,
after drawing and extracting every cell) and the tests, which install the Python
packages that they import (NumPy, pytest, klayout and Matplotlib):

```
make function
make test
```

| Target | What it does |
|---|---|
| `make bench BENCH=thd CORNER=ss_hot` | one bench at one corner |
| `make signoff` | the whole sign-off of signoff/alrif.toml |
| `make extracted` | the GDS, Magic's netlist and the merged netlist of every drawn cell |
| `make rules` | LU.b and the wide-metal spacing on every drawn GDS |
| `make layout-png` | doc/CELL_layout.png of every drawn cell from its GDS |
| `make crossings` | every block's short bench at the crossings (doc/crossings.md) |
| `make mismatch` | the mismatch record of doc/mismatch.md |
| `make plots` | the datasheet's plots in doc/plots/ from a sign-off run's folders |
| `make thd-model` | THD of the model against amplitude at every corner (doc/thd_model.md) |
| `make lock` | copies the locked limits in |

`.ci/run` installs the packages, runs the tests, draws and extracts every cell,
runs `make rules`, then `signoff run` on every configuration in `signoff/`, and
prints the open list and its wall time. doc/ci_time.md gives the CPU time of
each bench.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, cmfb, gmcell, capbank, andgate, gyrator, bias, levelup, leveldown, buffer, alrif |
| model/ | the real-number model and its step-response testbench |
| rtl/ | alrif_ctrl |
| flow/ | the OpenROAD flow's configuration, constraints and scripts for alrif_ctrl |
| layout/ | the drawing primitives, the drawing script of each drawn cell, the picture script, the finger merger and the rule script |
| benches/ | ngspice decks, the test fixture, the trim search (ac_trim.py), the model, logic and flow benches, and the crossings and mismatch configurations |
| meas/ | measurement scripts: THD, -3 dB corner, trim search, step response, settling after a range change |
| tests/ | tests of the scripts, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the open list |
| doc/ | datasheet and its plots, design review, design notes, results, crossings, mismatch, model THD, CI time, known misses, the banks' MIM script |
