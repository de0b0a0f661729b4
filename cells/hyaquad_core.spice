* hyaquad core: ring, bias, preset and shut-down timing
.include hyaquad_driver.spice
.include hyaquad_clamp.spice
.include hyaquad_bank.spice
.include hyaquad_bias.spice

.subckt hyaquad_core en drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3 vdd vss

* bias
xbias en vbn vbp vdd vss hyaquad_bias

* ring: stage k drives ph[k] from ph[k+1]
xdrv0 ph1 drv0 en hold fast fastb vbn vbp vdd vss hyaquad_driver
xdrv1 ph2 drv1 en hold fast fastb vbn vbp vdd vss hyaquad_driver
xdrv2 ph3 drv2 en hold fast fastb vbn vbp vdd vss hyaquad_driver
xdrv3 ph0 drv3 en hold fast fastb vbn vbp vdd vss hyaquad_driver

* clamps timed from the opposite phase
xclamp0 ph0 ph2 vdd vss hyaquad_clamp
xclamp1 ph1 ph3 vdd vss hyaquad_clamp
xclamp2 ph2 ph0 vdd vss hyaquad_clamp
xclamp3 ph3 ph1 vdd vss hyaquad_clamp

* trim banks
xbank0 ph0 trim0_0 trim0_1 trim0_2 trim0_3 vdd vss hyaquad_bank
xbank1 ph1 trim1_0 trim1_1 trim1_2 trim1_3 vdd vss hyaquad_bank
xbank2 ph2 trim2_0 trim2_1 trim2_2 trim2_3 vdd vss hyaquad_bank
xbank3 ph3 trim3_0 trim3_1 trim3_2 trim3_3 vdd vss hyaquad_bank

* enable buffer
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preset delay
* the preset waits for the shut-down delay line, about 1 us, so that it
* kicks a biased ring; a kick before the gates settle dies out
* 52 kOhm and 1 pF: a 36 ns pulse, a quarter period at 7 MHz
xrpre hold_x pre_rc vss rhigh w=0.5u l=17.6u
xcpre pre_rc vss cap_cmim w=25.8u l=25.8u
xpre1_n pre_d1 pre_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre1_p pre_d1 pre_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre2_n pre_d2 pre_d1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpre2_p pre_d2 pre_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preset pulse = delayed en and not twice-delayed en
xpb_p1 pulseb hold_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb_p2 pulseb pre_d2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb_n1 pulseb hold_d pb_x vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb_n2 pb_x pre_d2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpulse_n pulse pulseb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpulse_p pulse pulseb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset: (1, 0, -1, 0) on the drains, no in-phase or two-phase part
* 10 um pulls about 0.5 mA into the inductor in a quarter period
xkick0 drv0 pulse vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xkick2 drv2 pulseb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u

* shut-down delay
* 700 kOhm and 2 pF: the nmos stay on for about 1 us after en falls
xrhold enb hold_rc vss rhigh w=0.5u l=237u
xchold hold_rc vss cap_cmim w=36.5u l=36.5u
xhd_n hold_d hold_rc vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhd_p hold_d hold_rc vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fast = nor(not en, delayed not en): high from en rising until the
* shut-down delay line has run out, 1.1 us at tt and 1.8 us at slow_cold
* (bias bench, extracted), when the preset kicks; it
* ties the stage gates to the bias lines (hyaquad_driver). Both edges that
* end it are slowed by a weak device into 0.3 pF (fast falls over 70 to 100 ns,
* fastb rises over 210 to 250 ns, bias bench, extracted), so that the
* switches' charge goes back into the lines as they open instead of a
* 10 ns step of 15 mV on the gates
xf_p1 f_x enb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf_p2 fast hold_d f_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf_n1 fast enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xf_n2 fast hold_d vss vss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcf fast vss cap_cmim w=14u l=14u
xfb_n fastb fast vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfb_p fastb fast vdd vdd sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcfb fastb vss cap_cmim w=14u l=14u

* hold = nor(en, delayed not en)
* hold runs to all four stages, about 0.35 pF drawn: 4 um pull-ups raise it
* within about 1 ns of en falling, before the stage pmos is off and the
* nmos gates have to be held; with 1 um the drains flew 0.7 V below vss
* (ring_shutdown on the extracted core)
xh_p1 h_x en vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh_p2 hold hold_x h_x vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xh_n1 hold en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh_n2 hold hold_x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhx_n hold_x hold_d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhx_p hold_x hold_d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hyaquad_core
