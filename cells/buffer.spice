* Alrif output buffer, one PMOS source follower per side
.subckt buffer inp inn outp outn vbp vdd vss

* FOLLOWERS
* Bulk tied to source in its own n-well, so the gain has no body effect.
XMFp vss inp outp outp sg13_hv_pmos w=40u l=0.5u ng=4 as=20p ad=20p ps=81u pd=81u   $ gm near 1 mS against the 2 pF ADC load
XMFn vss inn outn outn sg13_hv_pmos w=40u l=0.5u ng=4 as=20p ad=20p ps=81u pd=81u

* CURRENT SOURCES
XMSp outp vbp vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=50p ad=50p ps=201u pd=201u   $ ten vbp units, 95 uA
XMSn outn vbp vdd vdd sg13_hv_pmos w=100u l=2u ng=10 as=50p ad=50p ps=201u pd=201u
.ends buffer
