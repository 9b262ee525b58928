* Alrif isolated NMOS test cell, a follower with its bulk on its source
.subckt isonmos in out vdd vss

* The p-well is the isolation box's inner well, tied to the source. The box's
* n-well ring and nBuLay sit on vdd and have no device of their own.
XM1 vdd in out out sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=11.4u pd=10.8u ; two fingers, sources outside

.ends isonmos
