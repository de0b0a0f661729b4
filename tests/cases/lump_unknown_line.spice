* a resistor that is not Magic's Rfloat
.subckt cell a vss
R1 a vss 100
.ends
