hyaquad stage gain with the ring opened at the gates of stages 0 and 2
.include $ROOT/benches/fixture.spice

* supplies and pins
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
rlo lo 0 1k

* stages 0 and 2 driven from the sources in place of ph1 and ph3
* opposite inputs for the rotating modes, equal ones for the in-phase and
* two-phase modes, so the clamps of the pair couple ph0 and ph2 as in the ring
vin0 in0 0 dc {vdd/2} ac 1
vin2 in2 0 dc {vdd/2} ac 1 180

* probe of the ph0 node's load
iprobe 0 ph0 dc 0 ac 0

* the opposite pair with the loads that the ring puts on its drains and phases
xbias en vbn vbp vdd 0 hyaquad_bias
xdrv0 in0 drv0 en 0 vbn vbp vdd 0 hyaquad_driver
xdrv2 in2 drv2 en 0 vbn vbp vdd 0 hyaquad_driver
xbank0 ph0 lo lo lo hi vdd 0 hyaquad_bank
xbank2 ph2 lo lo lo hi vdd 0 hyaquad_bank
xdetector ph0 mid ph2 mid lo det01 det12 det23 det30 fout vdd 0 hyaquad_detector
cw_drv0 drv0 0 60f
cw_drv2 drv2 0 60f
cw_ph0 ph0 0 120f
cw_ph2 ph2 0 120f

* clamps of the pair, each timed from the other
xclamp0 ph0 ph2 vdd 0 hyaquad_clamp
xclamp2 ph2 ph0 vdd 0 hyaquad_clamp

* replicas: the gates of stages 3 and 1, which ph0 and ph2 drive
xstage3 ph0 mid en 0 vbn vbp vdd 0 hyaquad_driver
xstage1 ph2 mid en 0 vbn vbp vdd 0 hyaquad_driver

xboard0 drv0 ph0 mid hyaquad_board
xboard2 drv2 ph2 mid hyaquad_board

.save v(in0) v(ph0) i(l.xboard0.lind)
.ac dec 200 10k 300meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rotating modes
run
let stage = v(ph0)/v(in0)
let stage_re = real(stage)
let stage_im = imag(stage)
wrdata loopgain_rotating.dat stage_re stage_im

* in-phase and two-phase modes
alter vin2 acphase=0
run
let stage = v(ph0)/v(in0)
let stage_re = real(stage)
let stage_im = imag(stage)
wrdata loopgain_even.dat stage_re stage_im

* node load
alter vin0 acmag=0
alter vin2 acmag=0
alter iprobe acmag=1
run
let load = (1 + i(l.xboard0.lind))/v(ph0)
let load_re = real(load)
let load_im = imag(load)
wrdata node.dat load_re load_im
.endc
.end
