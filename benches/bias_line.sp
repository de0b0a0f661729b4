hyaquad bias lines: loop gain of each line's replica loop, with the four stages' gates on the lines
.include $ROOT/cells/hyaquad_core.spice

* supply and enable
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xref en enb pg ng vbn vdd 0 hyaquad_bias_ref

* each line's loop broken between the line and its replica's gate, closed at DC
xlinen vbn sensen pg enb vdd 0 hyaquad_bias_line_n
lbreakn vbn sensen 1g
cinjectn sensen injectn 1
vinjectn injectn 0 dc 0 ac 1
xlinep vbp sensep ng en vdd 0 hyaquad_bias_line_p
lbreakp vbp sensep 1g
cinjectp sensep injectp 1
vinjectp injectp 0 dc 0 ac 0

* loads: the four stages with their inputs and drains at mid-rail, running
vmid mid 0 {vdd/2}
vlow low 0 0
xdrv0 mid mid en low low vdd vbn vbp vdd 0 hyaquad_driver
xdrv1 mid mid en low low vdd vbn vbp vdd 0 hyaquad_driver
xdrv2 mid mid en low low vdd vbn vbp vdd 0 hyaquad_driver
xdrv3 mid mid en low low vdd vbn vbp vdd 0 hyaquad_driver

.control
set num_threads=1
ac dec 50 1k 1g
let loop = -v(vbn)/v(sensen)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1k
meas ac unity when loop_db=0
meas ac phase find loop_deg at=unity
let line_pm_deg = 180 + phase
let line_ugf_mhz = unity/1e6
let line_dc_gain_db = dc_gain
print line_pm_deg line_ugf_mhz line_dc_gain_db
alter vinjectn acmag=0
alter vinjectp acmag=1
ac dec 50 1k 1g
let loop = -v(vbp)/v(sensep)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain find loop_db at=1k
meas ac unity when loop_db=0
meas ac phase find loop_deg at=unity
let line_pm_deg = 180 + phase
let line_ugf_mhz = unity/1e6
let line_dc_gain_db = dc_gain
print line_pm_deg line_ugf_mhz line_dc_gain_db
.endc
.end
