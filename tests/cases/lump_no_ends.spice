* a netlist cut off before .ends
.subckt cell a vss
C0 a vss 2f
