* a small coupling in each order of its nets, a large one, and a pair twice
.subckt cell n1 n2 n3 vss
X0 n1 n2 cap_cmim l=10u w=10u
C0 n1 n2 0.5f
C1 n2 n1 0.25f
C2 n1 n3 3f
C3 n3 n1 2f
C4 n2 vss 4f
.ends
