* small extracted-style cell for the divider tests: 100 fF of MIM, 10 fF of wiring on fg
.subckt small vcg vd fg vs vdd
X1 fg vcg cap_cmim l=10u w=10u
X2 vd fg vs vdd sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=1u l=1u pre_layout=0
Cw0 fg vcg 2e-15
Cw1 fg vd 1e-15
Cw2 fg vdd 7e-15
Cw3 vd vdd 5e-15
.ends small
