* a continuation line, which the reader does not join
.subckt cell a vss
X0 a vss cap_cmim l=10u
+ w=10u
.ends
