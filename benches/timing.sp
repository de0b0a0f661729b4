hyaquad pair drive: one timing block driving two board loads from quadrature phases
.include $ROOT/cells/hyaquad_timing.spice
.include $ROOT/benches/fixture.spice

* supplies: the timing logic and the pulse switches apart, so that each
* draws on its own source
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
bmid mid 0 v=v(vdd)/2

* the pair's input phases at 7 MHz, ina opposite inb, started 57 degrees into
* the cycle so that the slicer does not start balanced:
* rounded trapezoids with their tops 2% past the rails, as the ring's, from
* 100 ohm; they follow vdd when it is moved
bina ina_s 0 v=v(vdd)/2*(1+1.04*tanh(2*sin(6.2832*7e6*time+1))/tanh(2))
rina ina_s ina 100
bdinb inb_s 0 v=v(vdd)/2*(1-1.04*tanh(2*sin(6.2832*7e6*time+1))/tanh(2))
rinb inb_s inb 100

* bias: the 0.7 uA of the bias core into a copy of its 4 um by 2 um diode
ibias vdd ng 0.7u
xbias_d ng ng 0 0 sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u

* at rest for the first 50 ns, as the core holds it before en, then armed
* and running from 0.3 us, as the core's arming does once the ring rotates
brest rest 0 v=v(vdd)*min(max((51n-time)/1n,0),1)
barm arm 0 v=v(vdd)*min(max((time-0.3u)/2n,0),1)

xdut ina inb drva drvb ng arm arm rest counted vdrv vdd 0 hyaquad_timing

* the drains' board loads: inductor, phase node with its bank and fixed
* cap (2.4 pF beside the board's 10 pF and pad), load to mid-rail
xboarda drva pha mid hyaquad_board
xboardb drvb phb mid hyaquad_board
cpha pha 0 2.4p
cphb phb 0 2.4p

.save v(ina) v(inb) v(drva) v(drvb) v(xdut.upa_g) v(xdut.upb_g) v(xdut.fg) i(vdd) i(vdrv) i(l.xboarda.lind)
.tran 0.5n 2u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata timing_corner.dat v(ina) v(inb) v(drva) v(drvb) v(xdut.upa_g) v(xdut.upb_g) v(xdut.fg) i(vdd) i(vdrv) i(l.xboarda.lind)
* the supply and temperature ends at the corner's process
alter vdd dc=1.08
alter vdrv dc=1.08
option temp=-20
run
wrdata timing_cold.dat v(ina) v(inb) v(drva) v(drvb) v(xdut.upa_g) v(xdut.upb_g) v(xdut.fg) i(vdd) i(vdrv) i(l.xboarda.lind)
alter vdd dc=1.32
alter vdrv dc=1.32
option temp=85
run
wrdata timing_hot.dat v(ina) v(inb) v(drva) v(drvb) v(xdut.upa_g) v(xdut.upb_g) v(xdut.fg) i(vdd) i(vdrv) i(l.xboarda.lind)
.endc
.end
