* Alrif VDDD to VDD level shifter
.subckt levelup in out outb vddd vdd vss

* INPUT INVERTER
XM1 inb in vddd vddd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; charges XM4 gate at 1.08 V
XM2 inb in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; small, one gate load

* LATCH
XM3 inb_hv in vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u ; five times XM5 at 1.08 V
XM4 in_hv inb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u ; five times XM6 at 1.08 V
XM5 inb_hv in_hv vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; weak, loses the fight
XM6 in_hv inb_hv vdd vdd sg13_hv_pmos w=0.5u l=4u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; weak, loses the fight

* Pull in_hv low whenever inb_hv is high, so the latch powers up with out low while VDDD is absent.
XM7 in_hv inb_hv vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u ; skew only, small

* RESET WITHOUT VDDD
* XM14 pulls in_hv down to in whenever in is below about reset_bias - Vt, also with vddd at 0.
* Its gate sits at vdd/3 (1.0 to 1.2 V), inside the window between Vt and vddd + Vt, so it is off
* while in is high. The divider runs in subthreshold and draws pA to a few nA.
XM8 bias5 bias5 vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; six equal diodes, least current
XM9 bias4 bias4 bias5 bias5 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; bulk at own source, equal steps
XM10 bias3 bias3 bias4 bias4 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as XM8
XM11 reset_bias reset_bias bias3 bias3 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as XM8
XM12 bias1 bias1 reset_bias reset_bias sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as XM8
XM13 vss vss bias1 bias1 sg13_hv_pmos w=0.3u l=10u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; as XM8
XM14 in_hv reset_bias in vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; three times XM6 at 3.0 V

* OUTPUT DRIVERS
XM15 out_drive in_hv vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u ; predriver, fanout 5
XM16 out_drive in_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; predriver, fanout 5
XM17 out out_drive vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=5p ad=5p ps=21u pd=21u ; 2 pF below 20 ns at ss_hot
XM18 out out_drive vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u ; 2 pF below 20 ns at ss_hot
XM19 outb_drive inb_hv vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u ; predriver, fanout 5
XM20 outb_drive inb_hv vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; predriver, fanout 5
XM21 outb outb_drive vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2 as=5p ad=5p ps=21u pd=21u ; 2 pF below 20 ns at ss_hot
XM22 outb outb_drive vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u ; 2 pF below 20 ns at ss_hot
.ends levelup
