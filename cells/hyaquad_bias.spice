* hyaquad class-AB bias lines
.subckt hyaquad_bias en vbn vbp vdd vss

* enable
xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* constant-gm core
* weak inversion, so the core gm is ln(16)/R; 2 um lengths keep the
* mirrors and the wide device out of channel-length modulation
xcore_n ng ng vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u
* 16 times xcore_n
xcore_wide cas ng src vss sg13_lv_nmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=85.4u pd=76.2u
* holds the wide drain near the diode's, which takes the supply out of the
* core current
xcore_cas pg cg cas vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19u
* cascode gate from a branch of its own: on vbn, the charging of the stage
* gates through their coupling caps starved the cascode at slow_cold and the
* core fell back to zero current
xcas_feed cg pg vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u
* long, for a Vgs well above the cascode's
xcas_diode cg cg vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 140 kOhm: 0.7 uA a branch at tt
xref src vss vss rppd w=0.5u l=270u
xcore_p pg pg vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u
xcore_mirror ng pg vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u

* nmos line
* 16 times the core current into 2/5 of the stage nmos (20 um); the stage
* rests near 43 uA at tt, for a quadrature gain near 2, because its drain
* sits at mid-rail and the replica's at one Vgs. 16, not 4: while the
* core's fast settle ties the four stage gates (about 8 pF) to the line,
* 11 uA at tt brings them within 5% inside 1 us
* of en at every corner (bias bench); it costs 20 uW at rest at tt
xfeed_n vbn pg vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=85.4u pd=76.2u
xrepn vbn vbn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.2p ad=1.6p ps=13.8u pd=8.8u

* pmos line
* a little under 2/5 of the stage pmos (60 um), for nearly equal nmos and pmos
* rest current: a drain at mid-rail takes 2.2 / 3.7 / 7.6 uA of their difference
* at tt / slow_cold / fast_hot (bias bench, extracted)
xfeed_p vbp ng vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=85.4u pd=76.2u
xrepp vbp vbp vdd vdd sg13_lv_pmos w=22.4u l=0.13u ng=4 as=6.0p ad=4.4p ps=34.2u pd=23.3u

* start-up
* kick is charged while en is low and pulls pg down once en rises; the nmos
* line then discharges it through xkick_sense, and nothing is drawn
* after that. A core that stops later is restarted only by the next en.
xkick_pre kick en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sensed on the nmos line, which rises only once the core runs: as a 1/4
* copy of the line's replica it empties kick within tens of ns at every
* corner, even with the 40 to 60 fF that the drawn wiring puts on kick. Sensed on
* ng, which sits near 0.28 V at slow_cold, it left kick near 0.4 V for
* microseconds, and pg pulled down with it
xkick_sense kick vbn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick pg kick kick_en vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_en kick_en en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off state
xoff_ng ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_cg cg enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_pg pg en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffp vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
* 0.5 pF holds the ripple of the gate resistors, whose quadrature currents cancel
xdecn vbn vss cap_cmim w=18.3u l=18.3u
xdecp vbp vdd cap_cmim w=18.3u l=18.3u
.ends hyaquad_bias
