.subckt gmcell inp inn outp outn vcm vbn vbcn vbp vbcp vdd vss
Xota inp inn outp outn loadp loadn vbn vbcn vbp vbcp vdd vss ota
Xcmfb outp outn vcm loadp loadn vbn vdd vss cmfb

* WIRE LOADS
Xw1 loadp vss cparasitic c=6f
Xw2 loadn vss cparasitic c=6f
.ends gmcell
