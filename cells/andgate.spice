* Alrif AND gate at VDD, range and a trim bit into the range unit switches and their plate clamps
.subckt andgate a b y yb vdd vss

* NAND
XM1 yb a vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM2 yb b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM3 yb a mid vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u ; series pair at twice the width
XM4 mid b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

* DRIVER
XM5 y yb vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=3p ad=3p ps=13u pd=13u ; 1 pF of switch gates below 20 ns at ss_hot
XM6 y yb vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u

* WIRE LOADS
Xw1 yb vss cparasitic c=3f
Xw2 mid vss cparasitic c=1f
.ends andgate
