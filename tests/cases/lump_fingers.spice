* two fingers of one nmos, the second drawn with drain and source swapped,
* a third of another width, a dummy MIM unit and a resistor body
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=5p pd=12u as=3p ps=8u w=5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 a a cap_cmim l=10u w=10u
X4 a r1 vss rhigh l=20u w=0.5u b=0
C0 a vss 10f
C1 body a 2f
C2 body vss 1f
Rfloat0 body 0 1e15
.ends
