* hyaquad class-AB bias lines
.subckt hyaquad_bias en vbn vbp vdd vss
xref en enb pg ng vbn vdd vss hyaquad_bias_ref
xlinen vbn vbn pg enb vdd vss hyaquad_bias_line_n
xlinep vbp vbp ng en vdd vss hyaquad_bias_line_p
.ends hyaquad_bias

* constant-gm reference and its start-up
.subckt hyaquad_bias_ref en enb pg ng vbn vdd vss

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

* start-up
* kick is charged while en is low and pulls pg down once en rises; the nmos
* line then discharges it through xkick_sense, and nothing is drawn
* after that. A core that stops later is restarted only by the next en.
xkick_pre kick en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sensed on the nmos line, which rises only once the core runs: it empties
* kick within tens of ns at every corner, even with the 40 to 60 fF that the
* drawn wiring puts on kick. Sensed on
* ng, which sits near 0.28 V at slow_cold, it left kick near 0.4 V for
* microseconds, and pg pulled down with it
xkick_sense kick vbn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xkick pg kick kick_en vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkick_en kick_en en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off state
xoff_ng ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_cg cg enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_pg pg en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hyaquad_bias_ref

* nmos bias line
* The replica's drain sits one short-channel Vsg below vdd rather than at
* mid-rail like the stages' drains, and a short pmos mirror copies its
* current back against the feed. Both copies grow with vdd, so the loop
* lowers the line as vdd rises: the stages rest about a fifth lower at
* 1.32 V than at 1.08 V, where diode replicas let them rise by a sixth to a
* quarter (rest bench at tt). Each drain then switches at about the same
* share of its gate swing at both supply ends, so the ring holds its
* trimmed frequency.
.subckt hyaquad_bias_line_n line sense pg enb vdd vss

* feed
* 16 times the core current, 11 uA at tt: while the core's fast settle ties
* the four stage gates (about 8 pF) to the line, it brings them within 5%
* inside 1 us of en at every corner (bias bench)
xfeed line pg vdd vdd sg13_lv_pmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=85.4u pd=76.2u

* replica loop
* 1/22 of the stage nmos at a quarter of the feed rests each stage near
* 48 uA at tt (rest bench)
xrep rd sense vss vss sg13_lv_nmos w=0.92u l=0.13u as=0.31p ad=0.31p ps=2.48u pd=2.48u
xcopy_d rd rd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcopy re rd vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsink_d re re vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink line re vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=1.52p ps=14.6u pd=9.52u

* process tilt
* takes about a tenth of the feed, more where the line sits high, so a slow
* part rests lower and a fast one higher; without it the quadrature gain
* fell to 1.89 at fast_hot (loopgain bench, extracted)
xtilt line vss vss rppd w=0.5u l=740u

* off state and decoupling
xoff line enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1.5 pF is the loop's dominant pole (bias_line bench)
xdec line vss cap_cmim w=31.6u l=31.6u
.ends hyaquad_bias_line_n

* pmos bias line, the mirror image of the nmos one
.subckt hyaquad_bias_line_p line sense ng en vdd vss

* feed
xfeed line ng vss vss sg13_lv_nmos w=64u l=2u ng=16 as=13.4p ad=12.2p ps=85.4u pd=76.2u

* replica loop
* 1/23 of the stage pmos at a quarter of the feed: nearly equal nmos and
* pmos rest current (rest bench)
xrep rq sense vdd vdd sg13_lv_pmos w=2.6u l=0.13u as=0.95p ad=0.95p ps=6.28u pd=6.28u
xcopy_d rq rq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcopy rf rq vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsource_d rf rf vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u
xsource line rf vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19u

* process tilt
xtilt line vdd vss rppd w=0.5u l=740u

* off state and decoupling
xoff line en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdec line vdd cap_cmim w=31.6u l=31.6u
.ends hyaquad_bias_line_p
