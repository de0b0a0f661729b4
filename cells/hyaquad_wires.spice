* estimated wire loads of the top level
.subckt hyaquad_wires drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 vss
* drains: stage to pad, 300 um of wide metal
cw_drv0 drv0 vss 60f
cw_drv1 drv1 vss 60f
cw_drv2 drv2 vss 60f
cw_drv3 drv3 vss 60f
* phases: pad, bank, clamps, next stage and detector, 600 um
cw_ph0 ph0 vss 120f
cw_ph1 ph1 vss 120f
cw_ph2 ph2 vss 120f
cw_ph3 ph3 vss 120f
.ends hyaquad_wires
