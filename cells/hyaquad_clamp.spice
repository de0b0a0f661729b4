* hyaquad phase clamps
.subckt hyaquad_clamp ph opp vdd vss

* clamps
* the opposite phase turns them on near its peak; wider clamps latch each
* phase with its opposite one, slow the ring and cost efficiency
xmn ph gn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp ph gp vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.7u pd=12.7u

* gate drive from the opposite phase
* gates rest at the rails, so the clamps draw nothing between the peaks
* 1 pF against about 10 fF of gate
xccn opp gn cap_cmim w=25.8u l=25.8u
xrbn vss gn vss rhigh w=0.5u l=169u
xccp opp gp cap_cmim w=25.8u l=25.8u
xrbp vdd gp vss rhigh w=0.5u l=169u
.ends hyaquad_clamp
