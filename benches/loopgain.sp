hyaquad stage gain with the ring opened at ph1 and ph3
.include $ROOT/cells/hyaquad_core.spice
.include $ROOT/cells/hyaquad_wires.spice
.include $ROOT/cells/hyaquad.spice
.include $ROOT/benches/fixture.spice

* supplies and pins
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
rlo lo 0 1k

* the ring opened at ph1 and ph3, which feed the gates of stages 0 and 2:
* opposite inputs for the rotating modes, equal ones for the in-phase and
* two-phase modes, so the clamps of the pair couple ph0 and ph2 as in the ring
vin1 ph1 0 dc {vdd/2} ac 1
vin3 ph3 0 dc {vdd/2} ac 1 180

* probe of the ph0 node's load
iprobe 0 ph0 dc 0 ac 0

* whole macro, detector off, every bank at 1000
vdet det_s 0 0
rdet det_s det_en 1k
xdut en det_en lo lo lo hi lo lo lo hi lo lo lo hi lo lo lo hi
+ drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 det01 det12 det23 det30 fout vdd 0 hyaquad
cfout fout 0 10.5p

xboard0 drv0 ph0 mid hyaquad_board
xboard1 drv1 ph1 mid hyaquad_board
xboard2 drv2 ph2 mid hyaquad_board
xboard3 drv3 ph3 mid hyaquad_board

.save v(ph1) v(ph0) i(l.xboard0.lind)
.ac dec 200 10k 300meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rotating modes
run
let stage = v(ph0)/v(ph1)
let stage_re = real(stage)
let stage_im = imag(stage)
wrdata loopgain_rotating.dat stage_re stage_im

* in-phase and two-phase modes
alter vin3 acphase=0
run
let stage = v(ph0)/v(ph1)
let stage_re = real(stage)
let stage_im = imag(stage)
wrdata loopgain_even.dat stage_re stage_im

* node load
alter vin1 acmag=0
alter vin3 acmag=0
alter iprobe acmag=1
run
let load = (1 + i(l.xboard0.lind))/v(ph0)
let load_re = real(load)
let load_im = imag(load)
wrdata node.dat load_re load_im
.endc
.end
