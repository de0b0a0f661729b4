hyaquad ring shut down by en falling in steady state
.include $ROOT/cells/hyaquad_core.spice
.include $ROOT/cells/hyaquad_wires.spice
.include $ROOT/cells/hyaquad.spice
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* pins through a source resistance, with their pads
ven en_s 0 pwl(0 0 1u 0 1.005u {vdd} 4.5u {vdd} 4.505u 0)
ren en_s en 1k
cen en 0 2p
vdet det_s 0 0
rdet det_s det_en 1k
cdet det_en 0 0.5p

* pad and tester counter on the frequency output
cfout fout 0 10.5p
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
rlo lo 0 1k

xdut en det_en lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi
+ drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 det01 det12 det23 det30 fout vdd 0 hyaquad

xboard0 drv0 ph0 mid hyaquad_board
xboard1 drv1 ph1 mid hyaquad_board
xboard2 drv2 ph2 mid hyaquad_board
xboard3 drv3 ph3 mid hyaquad_board

.save v(drv0) v(drv1) v(drv2) v(drv3) v(en) v(vdd)
.tran 1n 7u

.control
set num_threads=1
run
meas tran top0 max v(drv0) from=4.5u to=7u
meas tran top1 max v(drv1) from=4.5u to=7u
meas tran top2 max v(drv2) from=4.5u to=7u
meas tran top3 max v(drv3) from=4.5u to=7u
meas tran bottom0 min v(drv0) from=4.5u to=7u
meas tran bottom1 min v(drv1) from=4.5u to=7u
meas tran bottom2 min v(drv2) from=4.5u to=7u
meas tran bottom3 min v(drv3) from=4.5u to=7u
* larger of two scalars: (a + b + |a - b|)/2
let supply = mean(v(vdd))
let top01 = (top0 + top1 + abs(top0 - top1))/2
let top23 = (top2 + top3 + abs(top2 - top3))/2
let top = (top01 + top23 + abs(top01 - top23))/2
let low01 = (bottom0 + bottom1 - abs(bottom0 - bottom1))/2
let low23 = (bottom2 + bottom3 - abs(bottom2 - bottom3))/2
let bottom = (low01 + low23 - abs(low01 - low23))/2
let over = top - supply
let under = -bottom
let beyond = (over + under + abs(over - under))/2
let drv_excursion_mv = 1000*(beyond + abs(beyond))/2
let vds_max_v = (top + supply - bottom + abs(top - supply + bottom))/2
print drv_excursion_mv vds_max_v
.endc
.end
