* The cells of bench model
* gmcell, extracted by the project
* gmcell
.subckt gmcell inp inn outp outn vcm vbn vbcn vbp vbcp vdd vss
.ends
