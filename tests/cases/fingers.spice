* Three fingers of one NMOS (the second drawn with drain and source swapped),
* two that differ from them in gate or length, a shorted dummy in two fingers,
* two MIM units and a wiring capacitor
.subckt pair d g s VSS
X0 d g s VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u pre_layout=0
X1 s g d VSS sg13_hv_nmos ad=3p pd=8u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X2 d g s VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u
+ w=2u l=0.5u pre_layout=0
X3 d s s VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u pre_layout=0
X4 d g s VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X5 s s s VSS sg13_hv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=0.5u l=0.5u pre_layout=0
X6 s s s VSS sg13_hv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=0.5u l=0.5u pre_layout=0
X7 d VSS cap_cmim l=16.24u w=16.24u
X8 d VSS cap_cmim l=16.24u w=16.24u
Cw0 d g 1.5e-15
.ends pair
