* Alrif VDD to VDDD level shifter
.subckt leveldown in out vdd vddd vss

* NAND OF IN AND VDD
* vdd is the second input to hold out low while VDD is absent, even if in floats.
XM1 out_n in vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; one inverter load at 1.08 V
XM2 out_n vdd vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; as XM1
XM3 out_n in stack vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; 3 V gates, ample drive
XM4 stack vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; as XM3

* OUTPUT INVERTER
XM5 out out_n vddd vddd sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u ; 1.08 V gate drive, 10 fF load
XM6 out out_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; 10 fF load at 1.08 V
.ends leveldown
