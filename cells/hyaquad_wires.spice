* estimated loads of the wiring outside the drawn core
.subckt hyaquad_wires drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 vss
* drains: core edge to pad, 200 um of wide metal
cw_drv0 drv0 vss 40f
cw_drv1 drv1 vss 40f
cw_drv2 drv2 vss 40f
cw_drv3 drv3 vss 40f
* phases: core edge to pad and to the detector, 400 um
cw_ph0 ph0 vss 80f
cw_ph1 ph1 vss 80f
cw_ph2 ph2 vss 80f
cw_ph3 ph3 vss 80f
.ends hyaquad_wires
