* cmfb, extracted by Magic
.subckt cmfb outp outn vcm loadp loadn vbn vdd vss
X0 vdd xcmfb_ref xcmfb_ref vdd sg13_hv_pmos ad=0.475p pd=3.26u as=0.475p ps=3.26u w=2.5u l=1u pre_layout=0
X1 xcmfb_ref xcmfb_ref vdd vdd sg13_hv_pmos ad=0.475p pd=3.26u as=0.475p ps=3.26u w=2.5u l=1u pre_layout=0
X2 vdd xcmfb_ref loadp vdd sg13_hv_pmos ad=0.95p pd=6.52u as=0.95p ps=6.52u w=5u l=1u pre_layout=0
X3 loadn xcmfb_ref
+ vdd vdd sg13_hv_pmos ad=0.95p pd=6.52u as=0.95p ps=6.52u w=5u l=1u pre_layout=0
X4 xcmfb_sense xcmfb_sense vdd vdd sg13_hv_pmos ad=0.95p pd=6.52u as=0.95p ps=6.52u w=5u l=1u pre_layout=0
X5 xcmfb_ref vcm xcmfb_ra vss sg13_hv_nmos ad=0.475p pd=3.26u as=0.85p ps=6.36u w=2.5u l=1u pre_layout=0
X6 xcmfb_sense outp xcmfb_sa vss sg13_hv_nmos ad=0.475p pd=3.26u as=0.85p ps=6.36u w=2.5u l=1u pre_layout=0
X7 xcmfb_sa vbn vss vss sg13_hv_nmos ad=2.47p pd=14.52u as=2.47p ps=14.52u w=13u l=2u pre_layout=0
X8 xcmfb_ra vbn vss vss sg13_hv_nmos ad=2.47p pd=14.52u as=2.47p ps=14.52u w=13u l=2u pre_layout=0
X9 xcmfb_ra xcmfb_sa vss rhigh l=15u w=1u b=0
Cw0 loadn xcmfb_ref 7.009e-16
Cw1 loadp xcmfb_ref 8.4234e-16
Cw2 vdd xcmfb_ref 8.29972e-15
Cw3 xcmfb_ref xcmfb_sense 5.74736e-15
.ends cmfb

.subckt other a b xcmfb_ref vdd
X0 a b vdd vdd sg13_hv_pmos ad=0.95p pd=6.52u as=0.95p ps=6.52u w=5u l=1u pre_layout=0
Cw0 a xcmfb_ref 1e-15
.ends other
