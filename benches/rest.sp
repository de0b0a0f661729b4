hyaquad rest current of one stage pair at mid-rail, from the bias lines
.include $ROOT/cells/hyaquad_core.spice

* supply and en pin
vsupply vdd 0 {vdd}
ven en_s 0 pwl(0 0 0.2u 0 0.205u {vdd})
ren en_s en 1k
xbias en vbn vbp vdd 0 hyaquad_bias

* a stage's nmos and pmos with their drains held at mid-rail, as at rest in
* the ring, each read by its own source
vmidn midn 0 {vdd/2}
vmidp midp 0 {vdd/2}
xmn midn vbn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmp midp vbp vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

.control
set num_threads=1
tran 5n 4u
meas tran nmos avg i(vmidn) from=3.5u to=4u
meas tran pmos avg i(vmidp) from=3.5u to=4u
let rest_nmos_ua = -nmos*1e6
let rest_pmos_ua = pmos*1e6
print rest_nmos_ua rest_pmos_ua
.endc
.end
