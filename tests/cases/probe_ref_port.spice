* cmfb, extracted by Magic
.subckt cmfb outp outn vcm loadp loadn vbn xcmfb_ref vdd vss
X0 vdd xcmfb_ref xcmfb_ref vdd sg13_hv_pmos ad=0.95p pd=6.52u as=0.95p ps=6.52u w=5u l=1u pre_layout=0
X1 vdd xcmfb_ref loadp vdd sg13_hv_pmos ad=0.95p pd=6.52u as=0.95p ps=6.52u w=5u l=1u pre_layout=0
X2 vdd xcmfb_ref loadn vdd sg13_hv_pmos ad=0.95p pd=6.52u as=0.95p ps=6.52u w=5u l=1u pre_layout=0
X3 xcmfb_ref vcm xcmfb_ra vss sg13_hv_nmos ad=0.475p pd=3.26u as=0.85p ps=6.36u w=2.5u l=1u pre_layout=0
.ends cmfb
