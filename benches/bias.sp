hyaquad bias lines started by en, on the whole core with its drains and phases held at mid-rail

* supply in, and the vss pin returned through a 0 V source to read what the core sinks
vsupply vdd 0 {vdd}
vsink vss_core 0 0

* en pin through its pad
ven en_s 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren en_s en 1k
cen en 0 2p

* code 0000; the bank switches draw nothing at rest
xdut en drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3
+ vss_core vss_core vss_core vss_core vss_core vss_core vss_core vss_core
+ vss_core vss_core vss_core vss_core vss_core vss_core vss_core vss_core vdd vss_core hyaquad_core

* phases held at mid-rail: the phase coupling carries nothing and the clamp
* gates rest at the rails; drains 0 and 2, which the preset kicks, at
* mid-rail, where each pair rests at its class-AB current. Drain 1 on vss and
* drain 3 on vdd: the source on drain 1 carries the pmos of stage 1 alone and
* the one on drain 3 the nmos of stage 3 alone, each at a full-rail Vds,
* apart from the bias lines, the preset and the fast-settle feeds
vdrv0 drv0 0 {vdd/2}
vdrv1 drv1 0 0
vdrv2 drv2 0 {vdd/2}
vdrv3 drv3 0 {vdd}
vph0 ph0 0 {vdd/2}
vph1 ph1 0 {vdd/2}
vph2 ph2 0 {vdd/2}
vph3 ph3 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vdd) vsupply#branch vsink#branch vdrv0#branch vdrv1#branch vdrv2#branch vdrv3#branch
tran 2n 8u 0 5n
* supply: four stage pmos and the bias lines; sink: four stage nmos and the bias lines
let supply = -i(vsupply)
let sink = i(vsink)
* the sources on drains 0 and 2 take what the pmos gives beyond the nmos
let drain0 = i(vdrv0)
let drain2 = i(vdrv2)
let pmos1 = i(vdrv1)
let nmos3 = -i(vdrv3)
wrdata bias.dat v(en) v(vdd) supply sink drain0 drain2 pmos1 nmos3
.endc
.end
