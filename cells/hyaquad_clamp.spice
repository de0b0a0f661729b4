* hyaquad phase clamps
.subckt hyaquad_clamp ph opp vbn vbp vdd vss

* clamps
* the opposite phase turns them on over the flat tops; wider clamps latch
* each phase with its opposite one, slow the ring and cost efficiency
xmn ph gn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp ph gp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* gate drive from the opposite phase
* 1 pF against about 5 fF of gate
xccn opp gn cap_cmim w=25.8u l=25.8u
xrbn vbn gn vss rhigh w=0.5u l=169u
xccp opp gp cap_cmim w=25.8u l=25.8u
xrbp vbp gp vss rhigh w=0.5u l=169u
.ends hyaquad_clamp
