* a transistor without its width
.subckt cell a g vss
X0 a g vss vss sg13_lv_nmos l=0.13u ad=1p as=1p pd=4u ps=4u
.ends
