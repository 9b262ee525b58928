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
corner, and a pair of PMOS source followers drives the ADC.

```
            +---------- gyrator L2 ---------+   +---------- gyrator L4 ---------+
 inp,inn    | sense a    x2     return a    |   | sense a    x4     return a    |
 --[gi x2]--+--> n1 --[gs]-->(CL2)--[gr]----+---+--> n3 --[gs]-->(CL4)--[gr]----+--> n5 --[buffer]--> outp,outn
            |   (C1)  <--[gs]--     --[gr]-->       (C3)  <--[gs]--     --[gr]-->   (C5)                (ADC, 2 pF/side)
          [gt1]                                                                   [gt5]

 bias (constant-gm, start-up, enable, vcm, bias_ok) -> vbn vbcn vbp vbcp vcm to every cell and the buffer
 levelup x4 (VDDD to VDD): en, trim[2:0]        leveldown x1 (VDD to VDDD): bias_ok
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| inp, inn | input | VDD | differential input, common mode vcm +/- 0.1 V, 300 mVpp differential nominal |
| outp, outn | output | VDD | to the ADC (2 pF per side), common mode about vcm plus one PMOS Vsg |
| vcm | output | VDD | common-mode reference for the driving stage, high impedance, at most 10 pF |
| en | input | VDDD | 1 runs the filter, 0 turns every current off |
| trim2, trim1, trim0 | input | VDDD | capacitor code trim[2:0], 3 is nominal, a higher code lowers the corner |
| bias_ok | output | VDDD | 1 while the bias runs, 0 while en = 0 or VDD is absent |
| vdd | supply | | 3.0 to 3.6 V |
| vddd | supply | | 1.08 to 1.32 V |
| vss | ground | | |

## Results

Every row of the specification and of the project's own configuration, as the
CI sign-off run of commit b5e27b8 printed it on 2026-12-25: `SIGNOFF OPEN`, with
36 of 42 items passed and the six failing ones on the open list because the
model and the control logic are not built yet; wall time 1488 s on 8 cores.
Every value is simulated on the schematic; no layout is drawn yet. The table is
generated from that run's `build/signoff/alrif/spec/values.csv` by
`python3 doc/results_table.py VALUES.csv RUN`; edit the generator, not the table.

| Row | Limit | Where | Value | Unit | Status | Netlist | Run |
|---|---|---|---|---|---|---|---|
| function_typ | >= -0.5 <= 0.5 | tt | -0.06191 | dB | met | schematic | CI, b5e27b8 |
| function_corners | >= -0.5 <= 0.5 | tt | -0.06191 | dB | met | schematic | CI, b5e27b8 |
| function_corners | >= -0.5 <= 0.5 | ss_cold | -0.0613 | dB | met | schematic | CI, b5e27b8 |
| function_corners | >= -0.5 <= 0.5 | ss_hot | -0.08245 | dB | met | schematic | CI, b5e27b8 |
| function_corners | >= -0.5 <= 0.5 | ff_cold | -0.05823 | dB | met | schematic | CI, b5e27b8 |
| function_corners | >= -0.5 <= 0.5 | ss_hot_lowres | -0.2218 | dB | met | schematic | CI, b5e27b8 |
| fc_trimmed | >= 1.84 <= 2.16 | tt | 1.974 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed | >= 1.84 <= 2.16 | ss_cold | 1.923 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed | >= 1.84 <= 2.16 | ss_hot | 1.891 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed | >= 1.84 <= 2.16 | ff_cold | 2.009 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed | >= 1.84 <= 2.16 | ss_hot_lowres | 1.891 | MHz | met | schematic | CI, b5e27b8 |
| fc_untrimmed | reported | tt | 1.974 | MHz | reported | schematic | CI, b5e27b8 |
| fc_untrimmed | reported | ss_cold | 1.609 | MHz | reported | schematic | CI, b5e27b8 |
| fc_untrimmed | reported | ss_hot | 1.58 | MHz | reported | schematic | CI, b5e27b8 |
| fc_untrimmed | reported | ff_cold | 2.499 | MHz | reported | schematic | CI, b5e27b8 |
| fc_untrimmed | reported | ss_hot_lowres | 2.353 | MHz | reported | schematic | CI, b5e27b8 |
| dc_gain | >= -0.5 <= 0.5 | tt | -0.0606 | dB | met | schematic | CI, b5e27b8 |
| dc_gain | >= -0.5 <= 0.5 | ss_cold | -0.05982 | dB | met | schematic | CI, b5e27b8 |
| dc_gain | >= -0.5 <= 0.5 | ss_hot | -0.07935 | dB | met | schematic | CI, b5e27b8 |
| dc_gain | >= -0.5 <= 0.5 | ff_cold | -0.05735 | dB | met | schematic | CI, b5e27b8 |
| dc_gain | >= -0.5 <= 0.5 | ss_hot_lowres | -0.1961 | dB | met | schematic | CI, b5e27b8 |
| atten_10mhz | >= 45 | tt | 70.68 | dB | met | schematic | CI, b5e27b8 |
| atten_10mhz | >= 45 | ss_cold | 71.92 | dB | met | schematic | CI, b5e27b8 |
| atten_10mhz | >= 45 | ss_hot | 72.68 | dB | met | schematic | CI, b5e27b8 |
| atten_10mhz | >= 45 | ff_cold | 69.9 | dB | met | schematic | CI, b5e27b8 |
| atten_10mhz | >= 45 | ss_hot_lowres | 72.42 | dB | met | schematic | CI, b5e27b8 |
| psrr_1mhz | >= 40 | tt | 241.2 | dB | met | schematic | CI, b5e27b8 |
| psrr_1mhz | >= 40 | ss_cold | 243.4 | dB | met | schematic | CI, b5e27b8 |
| psrr_1mhz | >= 40 | ss_hot | 215.5 | dB | met | schematic | CI, b5e27b8 |
| psrr_1mhz | >= 40 | ff_cold | 227.8 | dB | met | schematic | CI, b5e27b8 |
| psrr_1mhz | >= 40 | ss_hot_lowres | 204.1 | dB | met | schematic | CI, b5e27b8 |
| thd_200k | <= -38 | tt | -65.85 | dBc | met | schematic | CI, b5e27b8 |
| thd_200k | <= -38 | ss_cold | -60.27 | dBc | met | schematic | CI, b5e27b8 |
| thd_200k | <= -38 | ss_hot | -67.12 | dBc | met | schematic | CI, b5e27b8 |
| thd_200k | <= -38 | ff_cold | -66 | dBc | met | schematic | CI, b5e27b8 |
| thd_200k | <= -38 | ss_hot_lowres | -62.02 | dBc | met | schematic | CI, b5e27b8 |
| gain_sigma_1mhz | <= 0.3 (sigma of 30) | tt, sigma of 30 samples | 0.02406 | dB | met | schematic | CI, b5e27b8 |
| power | <= 8 | tt | 4.531 | mW | met | schematic | CI, b5e27b8 |
| noise | <= 300 | tt | 127.4 | uV | met (stretch) | schematic | CI, b5e27b8 |
| noise | <= 300 | ss_cold | 116.7 | uV | met (stretch) | schematic | CI, b5e27b8 |
| noise | <= 300 | ss_hot | 157.7 | uV | met (stretch) | schematic | CI, b5e27b8 |
| noise | <= 300 | ff_cold | 104.2 | uV | met (stretch) | schematic | CI, b5e27b8 |
| noise | <= 300 | ss_hot_lowres | 143.9 | uV | met (stretch) | schematic | CI, b5e27b8 |
| cmfb_stability | >= 45 | tt | 77.52 | deg | met | schematic | CI, b5e27b8 |
| cmfb_stability | >= 45 | ss_cold | 80.62 | deg | met | schematic | CI, b5e27b8 |
| cmfb_stability | >= 45 | ss_hot | 77.97 | deg | met | schematic | CI, b5e27b8 |
| cmfb_stability | >= 45 | ff_cold | 76.08 | deg | met | schematic | CI, b5e27b8 |
| cmfb_stability | >= 45 | ss_hot_lowres | 74.27 | deg | met | schematic | CI, b5e27b8 |
| bias_startup | <= 20 | tt | 3.922 | us | met | schematic | CI, b5e27b8 |
| bias_startup | <= 20 | ss_cold | 4.186 | us | met | schematic | CI, b5e27b8 |
| bias_startup | <= 20 | ss_hot | 2.749 | us | met | schematic | CI, b5e27b8 |
| bias_startup | <= 20 | ff_cold | 3.446 | us | met | schematic | CI, b5e27b8 |
| bias_startup | <= 20 | ss_hot_lowres | 2.931 | us | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | tt dcm=-0.1 | -0.06922 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | tt dcm=0.1 | -0.05832 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ss_cold dcm=-0.1 | -0.06313 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ss_cold dcm=0.1 | -0.05142 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ss_hot dcm=-0.1 | -0.09269 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ss_hot dcm=0.1 | -0.08369 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ff_cold dcm=-0.1 | -0.05938 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ff_cold dcm=0.1 | -0.05846 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ss_hot_lowres dcm=-0.1 | -0.2066 | dB | met | schematic | CI, b5e27b8 |
| function_cm_range | >= -0.5 <= 0.5 | ss_hot_lowres dcm=0.1 | -0.2767 | dB | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | tt dcm=-0.1 | 1.974 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | tt dcm=0.1 | 1.974 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ss_cold dcm=-0.1 | 1.922 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ss_cold dcm=0.1 | 1.923 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ss_hot dcm=-0.1 | 1.891 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ss_hot dcm=0.1 | 1.891 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ff_cold dcm=-0.1 | 2.009 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ff_cold dcm=0.1 | 2.009 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ss_hot_lowres dcm=-0.1 | 1.892 | MHz | met | schematic | CI, b5e27b8 |
| fc_trimmed_cm_range | >= 1.84 <= 2.16 | ss_hot_lowres dcm=0.1 | 1.891 | MHz | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | tt dcm=-0.1 | -0.06861 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | tt dcm=0.1 | -0.05554 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ss_cold dcm=-0.1 | -0.06219 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ss_cold dcm=0.1 | -0.04965 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ss_hot dcm=-0.1 | -0.09051 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ss_hot dcm=0.1 | -0.07867 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ff_cold dcm=-0.1 | -0.059 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ff_cold dcm=0.1 | -0.05639 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ss_hot_lowres dcm=-0.1 | -0.1833 | dB | met | schematic | CI, b5e27b8 |
| dc_gain_cm_range | >= -0.5 <= 0.5 | ss_hot_lowres dcm=0.1 | -0.2447 | dB | met | schematic | CI, b5e27b8 |
| trim_range_up | >= 1.24 | tt | 1.325 |  | met | schematic | CI, b5e27b8 |
| trim_range_up | >= 1.24 | ss_cold | 1.326 |  | met | schematic | CI, b5e27b8 |
| trim_range_up | >= 1.24 | ss_hot | 1.327 |  | met | schematic | CI, b5e27b8 |
| trim_range_up | >= 1.24 | ff_cold | 1.324 |  | met | schematic | CI, b5e27b8 |
| trim_range_up | >= 1.24 | ss_hot_lowres | 1.327 |  | met | schematic | CI, b5e27b8 |
| trim_range_down | <= 0.76 | tt | 0.7546 |  | met | schematic | CI, b5e27b8 |
| trim_range_down | <= 0.76 | ss_cold | 0.7539 |  | met | schematic | CI, b5e27b8 |
| trim_range_down | <= 0.76 | ss_hot | 0.7541 |  | met | schematic | CI, b5e27b8 |
| trim_range_down | <= 0.76 | ff_cold | 0.7551 |  | met | schematic | CI, b5e27b8 |
| trim_range_down | <= 0.76 | ss_hot_lowres | 0.7545 |  | met | schematic | CI, b5e27b8 |
| vcm | >= 1.1 <= 1.6 | tt | 1.332 | V | met | schematic | CI, b5e27b8 |
| vcm | >= 1.1 <= 1.6 | ss_cold | 1.271 | V | met | schematic | CI, b5e27b8 |
| vcm | >= 1.1 <= 1.6 | ss_hot | 1.475 | V | met | schematic | CI, b5e27b8 |
| vcm | >= 1.1 <= 1.6 | ff_cold | 1.255 | V | met | schematic | CI, b5e27b8 |
| vcm | >= 1.1 <= 1.6 | ss_hot_lowres | 1.587 | V | met | schematic | CI, b5e27b8 |
| buffer_headroom | >= 0.45 | tt | 1.085 | V | met | schematic | CI, b5e27b8 |
| buffer_headroom | >= 0.45 | ss_cold | 0.7628 | V | met | schematic | CI, b5e27b8 |
| buffer_headroom | >= 0.45 | ss_hot | 0.6496 | V | met | schematic | CI, b5e27b8 |
| buffer_headroom | >= 0.45 | ff_cold | 1.48 | V | met | schematic | CI, b5e27b8 |
| buffer_headroom | >= 0.45 | ss_hot_lowres | 0.481 | V | met | schematic | CI, b5e27b8 |
| gm_rout | >= 400 | tt | 2856 |  | met | schematic | CI, b5e27b8 |
| gm_rout | >= 400 | ss_cold | 3334 |  | met | schematic | CI, b5e27b8 |
| gm_rout | >= 400 | ss_hot | 2272 |  | met | schematic | CI, b5e27b8 |
| gm_rout | >= 400 | ff_cold | 2914 |  | met | schematic | CI, b5e27b8 |
| gm_rout | >= 400 | ss_hot_lowres | 1725 |  | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 1 | 72.29 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 2 | 80.43 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 3 | 74.4 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 4 | 79.94 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 5 | 76.19 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 6 | 82.23 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 7 | 71.22 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 8 | 74.36 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 9 | 84.99 | dB | met | schematic | CI, b5e27b8 |
| psrr_mismatch | >= 40 | tt sample 10 | 68.79 | dB | met | schematic | CI, b5e27b8 |
| cm_gain_1mhz | <= -6 | tt | -27.26 | dB | met | schematic | CI, b5e27b8 |
| cm_gain_1mhz | <= -6 | ss_cold | -25.16 | dB | met | schematic | CI, b5e27b8 |
| cm_gain_1mhz | <= -6 | ss_hot | -25.71 | dB | met | schematic | CI, b5e27b8 |
| cm_gain_1mhz | <= -6 | ff_cold | -28.49 | dB | met | schematic | CI, b5e27b8 |
| cm_gain_1mhz | <= -6 | ss_hot_lowres | -25.21 | dB | met | schematic | CI, b5e27b8 |
| rppd_noise | >= 0.9 <= 1.1 | tt | 1 |  | met | schematic | CI, b5e27b8 |
| rppd_noise | >= 0.9 <= 1.1 | ss_cold | 1 |  | met | schematic | CI, b5e27b8 |
| rppd_noise | >= 0.9 <= 1.1 | ss_hot | 1 |  | met | schematic | CI, b5e27b8 |
| rppd_noise | >= 0.9 <= 1.1 | ff_cold | 1 |  | met | schematic | CI, b5e27b8 |
| rppd_noise | >= 0.9 <= 1.1 | ss_hot_lowres | 1 |  | met | schematic | CI, b5e27b8 |
| levelup_high | >= 2.7 | tt | 3.3 | V | met | schematic | CI, b5e27b8 |
| levelup_high | >= 2.7 | ss_cold | 3 | V | met | schematic | CI, b5e27b8 |
| levelup_high | >= 2.7 | ss_hot | 3 | V | met | schematic | CI, b5e27b8 |
| levelup_high | >= 2.7 | ff_cold | 3.6 | V | met | schematic | CI, b5e27b8 |
| levelup_high | >= 2.7 | ss_hot_lowres | 3 | V | met | schematic | CI, b5e27b8 |
| levelup_low | <= 0.3 | tt | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_low | <= 0.3 | ss_cold | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_low | <= 0.3 | ss_hot | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_low | <= 0.3 | ff_cold | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_low | <= 0.3 | ss_hot_lowres | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_delay | <= 20 | tt | 6.403 | ns | met | schematic | CI, b5e27b8 |
| levelup_delay | <= 20 | ss_cold | 7.342 | ns | met | schematic | CI, b5e27b8 |
| levelup_delay | <= 20 | ss_hot | 10.36 | ns | met | schematic | CI, b5e27b8 |
| levelup_delay | <= 20 | ff_cold | 4.313 | ns | met | schematic | CI, b5e27b8 |
| levelup_delay | <= 20 | ss_hot_lowres | 10.07 | ns | met | schematic | CI, b5e27b8 |
| levelup_off | <= 0.3 | tt | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_off | <= 0.3 | ss_cold | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_off | <= 0.3 | ss_hot | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_off | <= 0.3 | ff_cold | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_off | <= 0.3 | ss_hot_lowres | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_high | >= 0.972 | tt | 1.2 | V | met | schematic | CI, b5e27b8 |
| leveldown_high | >= 0.972 | ss_cold | 1.08 | V | met | schematic | CI, b5e27b8 |
| leveldown_high | >= 0.972 | ss_hot | 1.08 | V | met | schematic | CI, b5e27b8 |
| leveldown_high | >= 0.972 | ff_cold | 1.32 | V | met | schematic | CI, b5e27b8 |
| leveldown_high | >= 0.972 | ss_hot_lowres | 1.08 | V | met | schematic | CI, b5e27b8 |
| leveldown_low | <= 0.108 | tt | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_low | <= 0.108 | ss_cold | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_low | <= 0.108 | ss_hot | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_low | <= 0.108 | ff_cold | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_low | <= 0.108 | ss_hot_lowres | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_off | <= 0.108 | tt | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_off | <= 0.108 | ss_cold | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_off | <= 0.108 | ss_hot | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_off | <= 0.108 | ff_cold | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_off | <= 0.108 | ss_hot_lowres | 0 | V | met | schematic | CI, b5e27b8 |
| levelup_high_vdd_max | >= 3.24 | ss_cold vdd=3.6 vddd=1.08 | 3.6 | V | met | schematic | CI, b5e27b8 |
| levelup_low_vdd_max | <= 0.36 | ss_cold vdd=3.6 vddd=1.08 | 0 | V | met | schematic | CI, b5e27b8 |
| leveldown_high_vdd_max | >= 0.972 | ss_cold vdd=3.6 vddd=1.08 | 1.08 | V | met | schematic | CI, b5e27b8 |
| fc_trim_boundary | >= 1.84 <= 2.16 | ss_hot cscale=1.002 | 1.888 | MHz | met | schematic | CI, b5e27b8 |
| tail_headroom | >= 0.3 | tt | 0.4146 | V | met | schematic | CI, b5e27b8 |
| tail_headroom | >= 0.3 | ss_cold | 0.3285 | V | met | schematic | CI, b5e27b8 |
| tail_headroom | >= 0.3 | ss_hot | 0.506 | V | met | schematic | CI, b5e27b8 |
| tail_headroom | >= 0.3 | ff_cold | 0.3752 | V | met | schematic | CI, b5e27b8 |
| tail_headroom | >= 0.3 | ss_hot_lowres | 0.558 | V | met | schematic | CI, b5e27b8 |
| psrr_signal_path | >= -1 <= 1 | tt | -0.08666 | dB | met | schematic | CI, b5e27b8 |
| psrr_signal_path | >= -1 <= 1 | ss_cold | -0.124 | dB | met | schematic | CI, b5e27b8 |
| psrr_signal_path | >= -1 <= 1 | ss_hot | -0.1647 | dB | met | schematic | CI, b5e27b8 |
| psrr_signal_path | >= -1 <= 1 | ff_cold | -0.06861 | dB | met | schematic | CI, b5e27b8 |
| psrr_signal_path | >= -1 <= 1 | ss_hot_lowres | -0.2177 | dB | met | schematic | CI, b5e27b8 |
| noise_signal_path | >= -1 <= 1 | tt | -0.08666 | dB | met | schematic | CI, b5e27b8 |
| noise_signal_path | >= -1 <= 1 | ss_cold | -0.124 | dB | met | schematic | CI, b5e27b8 |
| noise_signal_path | >= -1 <= 1 | ss_hot | -0.1647 | dB | met | schematic | CI, b5e27b8 |
| noise_signal_path | >= -1 <= 1 | ff_cold | -0.06861 | dB | met | schematic | CI, b5e27b8 |
| noise_signal_path | >= -1 <= 1 | ss_hot_lowres | -0.2177 | dB | met | schematic | CI, b5e27b8 |
| model_fc | <= 3 | | no value | % | pending: not built yet: the real-number model and its command bench; fc_err_pct is to be the absolute value of 100 (model - transistors) / transistors, with tests for a model that is too low and one that is too high | | CI, b5e27b8 |
| logic_bench | <= 0 | | no value |  | pending: not built yet: alrif_ctrl and its self-checking bench around the model | | CI, b5e27b8 |
| logic_reset | <= 0 | | no value |  | pending: not built yet: the reset test of alrif_ctrl in Icarus | | CI, b5e27b8 |
| logic_setup | >= 0 | | no value | ns | pending: not built yet: the OpenROAD flow script for alrif_ctrl | | CI, b5e27b8 |
| logic_hold | >= 0 | | no value | ns | pending: not built yet: the OpenROAD flow script for alrif_ctrl | | CI, b5e27b8 |
| logic_route | <= 0 | | no value |  | pending: not built yet: the OpenROAD flow script for alrif_ctrl | | CI, b5e27b8 |

## Running it

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy and pytest, GNU make, and `signoff`, the sign-off command installed on
the machine. `signoff run` prints a verdict as its last line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
the open list in `signoff/pending`.

On a fresh machine with those tools, run the main job (the function bench at tt)
and the tests:

```
make function
make test
```

`make bench BENCH=thd CORNER=ss_hot` runs one bench at one corner, `make signoff`
runs the whole sign-off, and `make lock` copies the locked limits in. `.ci/run`
installs the packages, runs the tests and `signoff run` on every configuration in
`signoff/`, and prints the open list and its wall time.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, cmfb, gmcell, capbank, gyrator, bias, levelup, leveldown, buffer, alrif |
| benches/ | ngspice decks, the test fixture and the trim search (ac_trim.py) |
| meas/ | measurement scripts: THD, -3 dB corner, trim search, worst case |
| tests/ | tests of the measurement scripts, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design review and design notes |
