* hyaquad trim bank
.subckt hyaquad_bank ph b0 b1 b2 b3 vdd vss

* fixed tuning cap
* 0.15 pF, with the drawn wiring (about 0.55 pF a phase) and 33 uH, puts the
* ring at code 1000 near 7.0 MHz at tt (ring bench, extracted). The trim
* then lands the ss process on 0010 and the ff process on 1100, and the
* inductors' 3% takes them to 0000 and 1111 (trim bench)
xfix ph vss cap_cmim w=10u l=10u

* binary weights from repeated 150 fF units
* drawn as a 4 x 4 common-centroid array with one dummy, in a ring of dummies
xu0 ph p0 cap_cmim w=10u l=10u
xu1a ph p1 cap_cmim w=10u l=10u
xu1b ph p1 cap_cmim w=10u l=10u
xu2a ph p2 cap_cmim w=10u l=10u
xu2b ph p2 cap_cmim w=10u l=10u
xu2c ph p2 cap_cmim w=10u l=10u
xu2d ph p2 cap_cmim w=10u l=10u
xu3a ph p3 cap_cmim w=10u l=10u
xu3b ph p3 cap_cmim w=10u l=10u
xu3c ph p3 cap_cmim w=10u l=10u
xu3d ph p3 cap_cmim w=10u l=10u
xu3e ph p3 cap_cmim w=10u l=10u
xu3f ph p3 cap_cmim w=10u l=10u
xu3g ph p3 cap_cmim w=10u l=10u
xu3h ph p3 cap_cmim w=10u l=10u

* bottom-plate switches
* about 600 ohm per unit: loses under 0.1 uW at the largest cap
xs0 p0 b0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 p1 b1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2 p2 b2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xs3 p3 b3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* bottom-plate bias
* an open unit is shorted across, so its bottom plate follows ph and no junction forward-biases
xt0 p0 b0 ph vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt1 p1 b1 ph vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt2 p2 b2 ph vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xt3 p3 b3 ph vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends hyaquad_bank
