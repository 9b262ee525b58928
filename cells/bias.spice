.include bias_sizes.spice

.subckt bias en enb vbn vbcn vbp vbcp vcm bias_ok vdd vss

* CONSTANT-GM CORE
XM1 vbn vbn vss vss sg13_hv_nmos w=26u l=2u ng=3 as=13p ad=13p ps=53u pd=53u        $ vbn unit, 9.5 uA, tail density
XM2 vbp vbn nr vss sg13_hv_nmos w=104u l=2u ng=12 as=52p ad=52p ps=209u pd=209u    $ K = 4
XM3 vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u          $ vbp unit, repeated in loads and buffer
XM4 vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u          $ matches XM3
XRB1 nr nh vss rppd w={bias_rb1_w} l={bias_rb1_l} b=0       $ reference, sizes in the table
XRB2 nh vss vss rhigh w={bias_rb2_w} l={bias_rb2_l} b=0   $ 7 % of the total, cancels the rppd TC

* COMMON MODE AND NMOS CASCODE
* Rx is rhigh on purpose. Its negative TC cancels the rise of Ib with temperature, so the pair drains keep a fixed offset below vcm.
XM5 vbcn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u        $ one vbp unit
XRX1 vbcn nx vss rhigh w={bias_rx_w} l={bias_rx_l} b=0     $ Rx with XRX2, Ib Rx about 0.5 V
XRX2 nx vcm vss rhigh w={bias_rx_w} l={bias_rx_l} b=0
XM6 vcm vcm ncm vss sg13_hv_nmos w=5u l=1u ng=1 as=2.5p ad=2.5p ps=11u pd=11u      $ input pair density at 9.5 uA
XRCM1 ncm nc1 vss rppd w={bias_rcm_w} l={bias_rcm_l} b=0   $ Rcm in four segments, tail Vds at ss_hot
XRCM2 nc1 nc2 vss rppd w={bias_rcm_w} l={bias_rcm_l} b=0
XRCM3 nc2 nc3 vss rppd w={bias_rcm_w} l={bias_rcm_l} b=0
XRCM4 nc3 vss vss rppd w={bias_rcm_w} l={bias_rcm_l} b=0

* PMOS CASCODE
XM7 vbcp vbn vss vss sg13_hv_nmos w=26u l=2u ng=3 as=13p ad=13p ps=53u pd=53u      $ one vbn unit
XM8 vbcp vbcp vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 as=0.75p ad=0.75p ps=4u pd=4u  $ about a seventh of a unit, load Vsd

* START-UP AND BIAS_OK
* Node start is pulled up by a weak PMOS stack against a vbn copy. It stays high below about half the bias current,
* turns the injector on and holds bias_ok low.
XMS1 ns1 enb vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u       $ weak pull-up, 0.8 uA
XMS2 ns2 enb ns1 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u       $ stacked for low current
XMS7 ns3 enb ns2 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u       $ stacked for low current
XMS8 start enb ns3 vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u     $ stacked for low current
XMS3 start vbn vss vss sg13_hv_nmos w=6.6u l=2u ng=1 as=3.3p ad=3.3p ps=14.2u pd=14.2u      $ 0.25 of a unit, trips below half at every crossing
XMS4 vbp start ninj vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.25p ad=0.25p ps=2u pd=2u         $ weak kick, limits vcm overshoot
XMS5 ninj en vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u              $ opens the injector while off
XMS6 start en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u             $ holds bias_ok low while off
XMI1 bias_ok start vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u            $ output inverter
XMI2 bias_ok start vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u        $ output inverter

* POWER-DOWN
XME1 vbn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u    $ switch
XME2 vbcn enb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   $ switch, also discharges vcm
XME3 vbp en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u     $ switch
XME4 vbcp en vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u    $ switch

.ends bias
