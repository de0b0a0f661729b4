hyaquad ring powered up with en tied to the supply, code 1000
.include $ROOT/cells/hyaquad_core.spice
.include $ROOT/cells/hyaquad_wires.spice
.include $ROOT/cells/hyaquad.spice
.include $ROOT/benches/fixture.spice

* supply ramped from 0 over 5 us; the load's mid-rail follows it
vdd vdd 0 pwl(0 0 5u {vdd})
bmid mid 0 v=v(vdd)/2

* en and the trim code's ones tied to the supply through their pads
ren vdd en 1k
cen en 0 2p
vdet det_s 0 0
rdet det_s det_en 1k
cdet det_en 0 0.5p
cfout fout 0 10.5p
rhi vdd hi 1k
rlo lo 0 1k

xdut en det_en lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi
+ drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 det01 det12 det23 det30 fout vdd 0 hyaquad

xboard0 drv0 ph0 mid hyaquad_board
xboard1 drv1 ph1 mid hyaquad_board
xboard2 drv2 ph2 mid hyaquad_board
xboard3 drv3 ph3 mid hyaquad_board

.save v(ph0) v(ph1) v(ph2) v(ph3) v(vdd)
* the last 20 cycles are judged; at slow_cold the ring rotates about 2.5 us
* after the supply reaches 1.08 V
.tran 2n 12u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(ph0) v(ph1) v(ph2) v(ph3) v(vdd)
.endc
.end
