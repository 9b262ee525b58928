* Alrif AND gate at VDD, range and a trim bit into the range unit switches and their plate clamps
.subckt andgate a b y yb vdd vss

* NAND AND ITS COMPLEMENT
XM1 n a vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM2 n b vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM3 n a mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; series pair, two gate loads only
XM4 mid b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM5 nb n vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM6 nb n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* SWITCH SIDE
* The NOR senses yb itself, after its driver, so y cannot rise while the
* clamps still conduct. Its pull-up is weak, which puts the trip point for
* yb near the NMOS threshold and delays only the rising edge of y.
XM7 sy_stack n vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; weak, trips near Vt of yb
XM8 sy yb sy_stack vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; weak, trips near Vt of yb
XM9 sy n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM10 sy yb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u ; strong against XM7 and XM8
XM11 sy_drive sy vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u ; predriver, fanout 4
XM12 sy_drive sy vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; predriver, fanout 4
XM13 y sy_drive vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2 as=3p ad=3p ps=13u pd=13u ; 0.8 pF of switch gates and wire
XM14 y sy_drive vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u ; opens the switches first

* CLAMP SIDE
* The same structure with the roles swapped: yb rises only once y is below
* the NMOS threshold, so the clamps close after the switches have opened.
XM15 syb_stack nb vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; weak, trips near Vt of y
XM16 syb y syb_stack vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; weak, trips near Vt of y
XM17 syb nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XM18 syb y vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u ; strong against XM15 and XM16
XM19 syb_drive syb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; predriver, fanout 3
XM20 syb_drive syb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; predriver, fanout 3
XM21 yb syb_drive vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u ; 0.15 pF of clamp gates and wire
XM22 yb syb_drive vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u ; releases the clamps first

.ends andgate
