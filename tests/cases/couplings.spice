* Couplings of a small cell: one strong pair, weak pairs between gate lines,
* weak pairs onto S and A2's inner node, and capacitors to VSS
.subckt cell s P1 P2 gtv xa2_fl dl VSS
Cw0 P1 P2 0.7f
Cw1 P1 gtv 0.2f
Cw2 P2 gtv 0.1f
Cw3 gtv s 0.05f
Cw4 P1 xa2_fl 0.03f
Cw5 P1 VSS 1f
Cw6 VSS gtv 0.4f
Cw7 dl P2 0.3f
X0 P1 gtv s VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
.ends cell
