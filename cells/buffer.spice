* Alrif output buffer, a small PMOS follower and a class-AB follower per side
.subckt buffer inp inn outp outn vbp vdd vss

* INPUT FOLLOWERS
* A third of the single follower's gate, so that the sampler's kick on n5 stays small.
XM1p vss inp ap ap sg13_hv_pmos w=24u l=0.5u ng=4 as=12p ad=12p ps=49u pd=49u     $ own n-well, single follower's density keeps the source's headroom
XM1n vss inn an an sg13_hv_pmos w=24u l=0.5u ng=4 as=12p ad=12p ps=49u pd=49u
XMSp ap vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=3 as=15p ad=15p ps=61u pd=61u      $ three vbp units, 28.5 uA
XMSn an vbp vdd vdd sg13_hv_pmos w=30u l=2u ng=3 as=15p ad=15p ps=61u pd=61u

* LEVEL SHIFT
* c sits one NMOS Vgs and one PMOS Vsg below a. The output pair spans the same two, so it idles at about four times this branch's current.
XDNp vdd ap xp xp sg13_hv_nmos w=40u l=2u ng=8 as=20p ad=20p ps=81u pd=81u       $ isolated, a quarter of XMN's W/L, long for output resistance
XDNn vdd an xn xn sg13_hv_nmos w=40u l=2u ng=8 as=20p ad=20p ps=81u pd=81u
XDPp cp cp xp xp sg13_hv_pmos w=20u l=0.5u ng=4 as=10p ad=10p ps=41u pd=41u      $ own n-well, a quarter of XMP
XDPn cn cn xn xn sg13_hv_pmos w=20u l=0.5u ng=4 as=10p ad=10p ps=41u pd=41u
XMKp cp gk vss vss sg13_hv_nmos w=156u l=4u ng=18 as=78p ad=78p ps=313u pd=313u    $ three times XDK, 28.5 uA, long for output resistance
XMKn cn gk vss vss sg13_hv_nmos w=156u l=4u ng=18 as=78p ad=78p ps=313u pd=313u

* SINK BIAS
* The sinks mirror a diode of their own, fed by one vbp unit, not the filter's
* vbn. With the sinks on vbn the operating point of the whole filter failed gmin
* and source stepping at range 1 (ff_cold, and tt under mismatch).
XMB gk vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=5p ad=5p ps=22u pd=22u         $ one vbp unit, 9.5 uA, two fingers about the axis
XDK gk gk vss vss sg13_hv_nmos w=52u l=4u ng=6 as=26p ad=26p ps=105u pd=105u      $ six sink fingers, a third of XMK

* OUTPUT PAIR
XMNp vdd ap outp outp sg13_hv_nmos w=80u l=1u ng=16 as=40p ad=40p ps=161u pd=161u    $ isolated, sources the charge of a reset to vss
XMNn vdd an outn outn sg13_hv_nmos w=80u l=1u ng=16 as=40p ad=40p ps=161u pd=161u
XMPp vss cp outp outp sg13_hv_pmos w=80u l=0.5u ng=16 as=40p ad=40p ps=161u pd=161u  $ own n-well, sinks the charge of a reset to vdd
XMPn vss cn outn outn sg13_hv_pmos w=80u l=0.5u ng=16 as=40p ad=40p ps=161u pd=161u
.ends buffer
