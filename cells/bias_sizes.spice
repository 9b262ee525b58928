* BIAS RESISTORS
* The schematic includes this table and layout/bias.py draws from it, so one
* edit here moves the LVS reference and the drawing together.
.param bias_rb1_w = 1u          $ rppd part of the reference
.param bias_rb1_l = 27u         $ sets the unit current with the rhigh part
.param bias_rb2_w = 2u          $ rhigh part of the reference
.param bias_rb2_l = 0.66u       $ 7% of the reference, cancels the rppd TC
.param bias_rx_w = 1u           $ rhigh, two segments of Rx
.param bias_rx_l = 18.25u       $ one 36.6 um strip less the resistance of the extra heads
.param bias_rcm_w = 0.5u        $ rppd, four segments of Rcm, tail Vds at ss_hot
.param bias_rcm_l = 21.04u      $ one 85 um strip less the resistance of the extra heads
