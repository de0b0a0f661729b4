hyaquad detector output buffer loop gain

.param ctest=30p

* supply and enable
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vdisable disable 0 0
xbias enable disable bias vdd 0 hyaquad_detector_bias

* whole detector, enabled and held at DC, tester on det01
* The loop of its buffers closes inside the cell, so the loop gain is taken on
* a separate buffer with its own bias below.
vph0 ph0 0 {vdd}
vph1 ph1 0 0
xdetector ph0 ph1 ph0 ph1 enable det01 det12 det23 det30 fout vdd 0 hyaquad_detector
cpad01 det01 0 200f
ctester01 det01 0 30p
rtester01 det01 0 1meg

* input from the filter at mid-rail
vpulse pulse 0 {vdd/2}
xfilter pulse filtered 0 hyaquad_detector_filter
xbuffer filtered minus det bias disable vdd 0 hyaquad_detector_buffer

* loop broken at the inverting input, closed at DC
lbreak det minus 1g
cinject minus inject 1
vinject inject 0 dc 0 ac 1

* tester: pad, cable and input
cpad det 0 200f
ctester det 0 {ctest}
rtester det 0 1meg

.control
set num_threads=1
ac dec 50 1k 1g
let loop = -v(det)/v(minus)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1k
meas ac unity when loop_db=0
meas ac phase find loop_deg at=unity
let buffer_pm_deg = 180 + phase
let buffer_ugf_mhz = unity/1e6
let buffer_dc_gain_db = dc_gain
print buffer_pm_deg buffer_ugf_mhz buffer_dc_gain_db
* pad alone, no tester attached
alterparam ctest=0
reset
ac dec 50 1k 1g
let loop = -v(det)/v(minus)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity when loop_db=0
meas ac phase find loop_deg at=unity
let buffer_pm_pad_deg = 180 + phase
print buffer_pm_pad_deg
.endc
.end
