hyaquad stage gain with the ring opened at stage 0's coupling capacitors
.include $ROOT/benches/fixture.spice

* supplies and pins
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven en_s 0 {vdd}
ren en_s en 1k
vhi hi_s 0 {vdd}
rhi hi_s hi 1k
rlo lo 0 1k

* stage 0 driven from the source in place of ph1
vin in0 0 dc {vdd/2} ac 1

* probe of the ph0 node's load
iprobe 0 ph0 dc 0 ac 0

* stage 0 with the loads that the ring puts on drv0 and ph0
xbias en vbn vbp vdd 0 hyaquad_bias
xdrv0 in0 drv0 en 0 vbn vbp vdd 0 hyaquad_driver
xbank0 ph0 lo lo lo hi vdd 0 hyaquad_bank
xdetector ph0 mid mid mid lo det01 det12 det23 det30 vdd 0 hyaquad_detector
cw_drv0 drv0 0 60f
cw_ph0 ph0 0 120f

* clamp 0 with its opposite phase at AC ground: its help to the rotating
* mode is left out of the gain
xclamp0 ph0 mid vdd 0 hyaquad_clamp

* replicas: stage 3's gates and clamp 2's coupling, which ph0 drives
xstage3 ph0 mid en 0 vbn vbp vdd 0 hyaquad_driver
xclamp2 mid ph0 vdd 0 hyaquad_clamp

xboard0 drv0 ph0 mid hyaquad_board

.save v(in0) v(ph0) i(l.xboard0.lind)
.ac dec 200 10k 300meg

.control
set num_threads=1
run
let stage = v(ph0)/v(in0)
let stage_re = real(stage)
let stage_im = imag(stage)
set wr_singlescale
set wr_vecnames
wrdata loopgain.dat stage_re stage_im

* node load
alter vin acmag=0
alter iprobe acmag=1
run
let load = (1 + i(l.xboard0.lind))/v(ph0)
let load_re = real(load)
let load_im = imag(load)
wrdata node.dat load_re load_im
.endc
.end
