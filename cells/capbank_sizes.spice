* Alrif capacitor bank sizes
* The schematic cells capbank_c1, capbank_cl and capbank_c3 and their drawing
* are both made from these lines by layout/capbank.py, so a change here moves
* the LVS reference and the layout together. Values are in farads and metres.

* NODES
.param c1_cnode = 2.459p    ; serves C5 too, whose 0.07 pF of node parasitics the trim absorbs
.param c1_cpar = 0.08p
.param cl_cnode = 6.438p    ; CL2 and CL4
.param cl_cpar = 0.05p
.param c3_cnode = 7.958p
.param c3_cpar = 0.06p
.param ccm = 0.3p           ; each side to vss, for the common-mode loops at code 0

* TRIM UNITS
* MIM on each side of one trim unit, over cnode. Its differential step is half
* of that, 0.082 cnode.
.param c1_unit = 0.164
.param cl_unit = 0.164
.param c3_unit = 0.164
.param range_unit = 0.04    ; each half of a floating range unit, over cnode

* EXTRACTED STRAYS
* Taken from the extracted banks at tt. The fixed halves and the range fixed
* halves lose the differential capacitance of the drawn wiring and plates
* (fixed_stray, range_fixed_stray, pF), and each trim unit (unitK_stray, per
* side) and each range unit (rangeK_stray, per half) of bit K grows by its own
* off stray, so that every step keeps its schematic value.
.param c1_fixed_stray = 0.2541p
.param c1_range_fixed_stray = 0.1186p
.param c1_unit0_stray = 0.0336p
.param c1_unit1_stray = 0.0302p
.param c1_unit2_stray = 0.0301p
.param c1_range0_stray = -0.0120p
.param c1_range1_stray = -0.0053p
.param c1_range2_stray = -0.0033p
.param cl_fixed_stray = 0.6151p
.param cl_range_fixed_stray = 0.2678p
.param cl_unit0_stray = 0.0846p
.param cl_unit1_stray = 0.0915p
.param cl_unit2_stray = 0.0734p
.param cl_range0_stray = -0.0232p
.param cl_range1_stray = -0.0121p
.param cl_range2_stray = -0.0089p
.param c3_fixed_stray = 0.7008p
.param c3_range_fixed_stray = 0.3083p
.param c3_unit0_stray = 0.1001p
.param c3_unit1_stray = 0.1089p
.param c3_unit2_stray = 0.0866p
.param c3_range0_stray = -0.0264p
.param c3_range1_stray = -0.0138p
.param c3_range2_stray = -0.0103p

* MIM HEIGHT
* Every piece of a bank is one row high. These heights give the least area
* with the switch row under the array.
.param c1_height = 10u
.param cl_height = 10u
.param c3_height = 10.5u

* SWITCHES
.param trim_switch_w = 3u   ; Ron C below 1 ns at the largest unit
.param clamp_w = 4u         ; a weaker clamp left the operating point to transient fallbacks
.param switch_l = 0.45u
.param range_switch_w = 80u ; at C3, scaled with cnode in the others: Ron C 1.4 ns at ss_hot_lowres
.param range_finger_w = 10u
