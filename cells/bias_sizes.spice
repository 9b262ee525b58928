* BIAS RESISTORS
* The schematic includes this table and layout/bias.py draws from it, so one
* edit here moves the LVS reference and the drawing together.
.param bias_rb1_w = 1u          $ rppd part of the reference
.param bias_rb1_l = 27u         $ 7.1 kohm with the rhigh part, 9.5 uA per unit
.param bias_rb2_w = 2u          $ rhigh part of the reference
.param bias_rb2_l = 0.66u       $ 7% of the reference, cancels the rppd TC
.param bias_rx_w = 1u           $ rhigh, two segments of Rx
.param bias_rx_l = 18.3u        $ 50 kohm in all, Ib Rx about 0.48 V
.param bias_rcm_w = 0.5u        $ rppd, four segments of Rcm
.param bias_rcm_l = 21.25u      $ 44 kohm in all, tail Vds at ss_hot
