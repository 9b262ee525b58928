.subckt cmfb outp outn vcm loadp loadn vbn vdd vss

* TAILS
XMT1 sa vbn vss vss sg13_hv_nmos w=13u l=2u ng=2 as=6.5p ad=6.5p ps=27u pd=27u   $ half a vbn unit, 4.75 uA
XMT2 ra vbn vss vss sg13_hv_nmos w=13u l=2u ng=2 as=6.5p ad=6.5p ps=27u pd=27u   $ half a vbn unit
XMT3 sb vbn vss vss sg13_hv_nmos w=13u l=2u ng=2 as=6.5p ad=6.5p ps=27u pd=27u   $ half a vbn unit
XMT4 rb vbn vss vss sg13_hv_nmos w=13u l=2u ng=2 as=6.5p ad=6.5p ps=27u pd=27u   $ half a vbn unit

* DIFFERENCE PAIRS
XM1 sense outp sa vss sg13_hv_nmos w=2.5u l=1u ng=1 as=1.2p ad=1.2p ps=6u pd=6u   $ input pair density, same Vgs
XM2 ref vcm ra vss sg13_hv_nmos w=2.5u l=1u ng=1 as=1.2p ad=1.2p ps=6u pd=6u     $ matches XM1
XM3 sense outn sb vss sg13_hv_nmos w=2.5u l=1u ng=1 as=1.2p ad=1.2p ps=6u pd=6u   $ matches XM1
XM4 ref vcm rb vss sg13_hv_nmos w=2.5u l=1u ng=1 as=1.2p ad=1.2p ps=6u pd=6u     $ matches XM1
XRA sa ra vss rhigh w=1u l=15u b=0   $ 20 kohm, linear past 0.15 V of swing
XRB sb rb vss rhigh w=1u l=15u b=0   $ matches XRA

* DIODES AND MIRROR
XMS sense sense vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=2.5p ad=2.5p ps=11u pd=11u   $ keeps both pair drains alike
XMR ref ref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=2.5p ad=2.5p ps=11u pd=11u       $ short, mirror pole above 300 MHz
XMP loadp ref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=2.5p ad=2.5p ps=11u pd=11u     $ 1:1 into the load node
XMN loadn ref vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=2.5p ad=2.5p ps=11u pd=11u     $ 1:1 into the load node

* WIRE LOADS
Xw1 sa vss cparasitic c=3f
Xw2 ra vss cparasitic c=3f
Xw3 sb vss cparasitic c=3f
Xw4 rb vss cparasitic c=3f
Xw5 sense vss cparasitic c=4f
Xw6 ref vss cparasitic c=5f
.ends cmfb
