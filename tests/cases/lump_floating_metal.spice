* an untied shield: a floating net far larger than a resistor body
.subckt cell a vss
X0 a vss cap_cmim l=10u w=10u
C0 shield a 25f
C1 shield vss 15f
Rfloat0 shield 0 1e15
.ends
