hyaquad bias lines started by en, with four stage pairs on the lines

* supplies
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}

* en pin through its pad
ven en_s 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren en_s en 1k
cen en 0 2p

xdut en vbn vbp vdd_bias 0 hyaquad_bias

* stage pairs, drains held at mid-rail
* 20 um / 60 um pairs as in the stage, each gate fed through 250 kOhm of rhigh
xrbn0 vbn gn0_x 0 rhigh w=0.5u l=84.6u
xrbp0 vbp gp0_x 0 rhigh w=0.5u l=84.6u
xmn0 dn0 gn0 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmp0 dp0 gp0 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
vdn0 dn0 0 {vdd/2}
vdp0 dp0 0 {vdd/2}
* both gates of stage 0 stepped by -5 mV then +5 mV for gm
vstepn gn0 gn0_x pwl(0 0 1.8u 0 1.801u -5m 2.4u -5m 2.401u 5m)
vstepp gp0 gp0_x pwl(0 0 1.8u 0 1.801u -5m 2.4u -5m 2.401u 5m)

xrbn1 vbn gn1 0 rhigh w=0.5u l=84.6u
xrbp1 vbp gp1 0 rhigh w=0.5u l=84.6u
xmn1 dn1 gn1 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmp1 dp1 gp1 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
vdn1 dn1 0 {vdd/2}
vdp1 dp1 0 {vdd/2}

xrbn2 vbn gn2 0 rhigh w=0.5u l=84.6u
xrbp2 vbp gp2 0 rhigh w=0.5u l=84.6u
xmn2 mid gn2 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmp2 mid gp2 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

xrbn3 vbn gn3 0 rhigh w=0.5u l=84.6u
xrbp3 vbp gp3 0 rhigh w=0.5u l=84.6u
xmn3 mid gn3 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmp3 mid gp3 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
vmid mid 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(vbn) v(vbp) v(vdd_bias) vdn0#branch vdp0#branch vdn1#branch vdp1#branch vbias_supply#branch
tran 2n 3u 0 5n
let nmos0 = -i(vdn0)
let pmos0 = i(vdp0)
let nmos1 = -i(vdn1)
let pmos1 = i(vdp1)
let bias_current = -i(vbias_supply)
wrdata bias.dat v(en) v(vbn) v(vbp) v(vdd_bias) nmos0 pmos0 nmos1 pmos1 bias_current
.endc
.end
