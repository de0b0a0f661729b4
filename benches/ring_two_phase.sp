hyaquad ring started from the two-phase pattern
.include $ROOT/cells/hyaquad_core.spice
.include $ROOT/cells/hyaquad_wires.spice
.include $ROOT/cells/hyaquad.spice
.include $ROOT/benches/fixture.spice

* supplies
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* pins through a source resistance, with their pads
ven en_s 0 {vdd}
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

.save v(ph0) v(ph1) v(ph2) v(ph3) v(en) i(vdd) i(vmid)
* two-phase pattern held through the operating point, then released
.ic v(ph0)={vdd} v(ph2)={vdd} v(ph1)=0 v(ph3)=0
* the last 20 cycles are judged; at slow_cold every 20-cycle window that
* ends after 3.5 us is already in order
.tran 2n 5u

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(ph0) v(ph1) v(ph2) v(ph3) v(en) i(vdd) i(vmid)
.endc
.end
