* a capacitor whose value is not a number
.subckt cell a vss
C0 a vss 2.5ff
.ends
