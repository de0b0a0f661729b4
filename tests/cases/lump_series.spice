* a resistor drawn as three segments in series with 2 fF on its first joint
* and 1 fF between its joints
* a pair whose joint also reaches a gate, a pair of two widths and a
* pair joined at a port
.subckt cell a b c d e f g p vss
X0 a j1 vss rppd l=26u w=0.5u b=0
X1 j1 j2 vss rppd l=26u w=0.5u b=0
X2 b j2 vss rppd l=26u w=0.5u b=0
C0 j1 vss 2f
C1 j1 j2 1f
X3 c k vss rhigh l=28.2u w=0.5u b=0
X4 k d vss rhigh l=28.2u w=0.5u b=0
X5 g k vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X6 e n vss rppd l=10u w=0.5u b=0
X7 n f vss rppd l=10u w=1u b=0
X8 e p vss rppd l=10u w=0.5u b=0
X9 p f vss rppd l=10u w=0.5u b=0
.ends
