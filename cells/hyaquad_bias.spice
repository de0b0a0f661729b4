* hyaquad class-AB bias lines
.subckt hyaquad_bias en vbn vbp vdd vss

* enable
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference
xsw top enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 290 kOhm: about 2.7 uA at tt. The drivers rest near 50 uA, not ten times
* that, because their drains sit at mid-rail and the replicas' at one Vgs.
* rppd rather than rhigh, whose corner spread and temperature coefficient
* widened the rest current from 0.64 to 1.5 times its typical value
xref top vbn vss rppd w=0.5u l=555u
* 1/10 of the driver nmos
xrepn vbn vbn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos line
xrepp vbp vbp vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmirror vbp vbn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* off state
xoffn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffp vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
* 0.5 pF: settles with the reference in 0.15 us and still holds the ripple
* of the gate resistors, whose quadrature currents cancel
xdecn vbn vss cap_cmim w=18.3u l=18.3u
xdecp vbp vdd cap_cmim w=18.3u l=18.3u
.ends hyaquad_bias
