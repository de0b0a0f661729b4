hyaquad detector bench

.param period={1/7e6}
.param edge={period/4}
* ph1 moves 10 degrees later for the gain, at a tenth of a period past a
* whole one, where both of its versions are low
.param shift_at={38.1*period}
.param shift_deg=10

* supply
vsupply vdd 0 {vdd}

* phases
vphase0 source0 0 pulse(0 {vdd} 0 {edge} {edge} {edge} {period})
vphase1 source1_first 0 pulse(0 {vdd} {edge} {edge} {edge} {edge} {period})
vphase1_shifted source1_shifted 0 pulse(0 {vdd} {edge + period*shift_deg/360} {edge} {edge} {edge} {period})
vshift shift 0 pulse(0 1 {shift_at} 1n 1n 1 2)
bphase1 source1 0 v = v(shift) > 0.5 ? v(source1_shifted) : v(source1_first)
vphase2 source2 0 pulse(0 {vdd} {2*edge} {edge} {edge} {edge} {period})
vphase3 source3 0 pulse(0 {vdd} {3*edge} {edge} {edge} {edge} {period})
rphase0 source0 ph0 1.7k
rphase1 source1 ph1 1.7k
rphase2 source2 ph2 1.7k
rphase3 source3 ph3 1.7k

* enable
venable enable_source 0 pulse(0 {vdd} 0.4u 3n 3n 1 2)
renable enable_source det_en 1k

xdetector ph0 ph1 ph2 ph3 det_en det01 det12 det23 det30 fout vdd 0 hyaquad_detector

* tester: pad, cable and input at each reading
cpad01 det01 0 200f
cpad12 det12 0 200f
cpad23 det23 0 200f
cpad30 det30 0 200f
ctester01 det01 0 30p
ctester12 det12 0 30p
ctester23 det23 0 30p
ctester30 det30 0 30p
rtester01 det01 0 1meg
rtester12 det12 0 1meg
rtester23 det23 0 1meg
rtester30 det30 0 1meg

* tester: counter on the frequency output
cpad_fout fout 0 200f
ccounter fout 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 5.44 us before the shift leave a 4 us settling bound ahead of the final
* window; the 3.76 us after it leave a final window of 7 periods after the
* 10 degree step has settled within 0.1 degree (2.34 us at slow_cold)
save v(det_en) v(det01) v(det12) v(det23) v(det30) v(ph0) v(shift) vphase0#branch v(fout) vsupply#branch
tran 2n 9.2u
let ph0_current = -i(vphase0)
let supply_current = -i(vsupply)
wrdata detector.dat v(det_en) v(det01) v(det12) v(det23) v(det30) v(ph0) v(shift) ph0_current v(fout) supply_current
.endc
.end
