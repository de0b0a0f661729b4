* hyaquad window timing of one stage pair
* Times and switches the three-level drive of stages k and k+2 from their
* input pair: ina = ph[k+1], inb = ph[k+3]. The pulse switches draw on vdrv,
* the timing logic on vdd. In each half period of the slicer two ramps
* started at the slicer edge are compared with a hold charged over the
* previous half, so the window opens and closes at ratios of matched
* currents and caps of the half period, whatever the bias, the caps, vdd or
* the frequency.
.subckt hyaquad_timing ina inb drva drvb ng run armed rest counted vdrv vdd vss

* slicer
* differential, so the in-phase and two-phase patterns give no edges; 1.4 uA
* from two copies of the bias core's diode; s falls about 3.6 ns and rises
* about 2 ns after the crossing of its inputs at tt
xsl_a sl_d ina sl_t vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl_b sl_o inb sl_t vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl_md sl_d sl_d vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_mo sl_o sl_d vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_t sl_t ng vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* at rest the pair carries nothing and its output would float at mid-rail;
* pulled up, not down: pulled down, the pair ran 18 uA backwards from the
* mirror's diode through the output pull-down
xrestb_n restb rest vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrestb_p restb rest vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsl_rest sl_o restb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sl_o and s are high while ina is above inb; sb leads s by one gate
xsb_n sb sl_o vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb_p sb sl_o vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_n s sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_p s sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias lines
* ng's decap keeps the feeds' drains from kicking the bias core's diode
xng_c ng vss cap_cmim w=6u l=6u
* ramps and holds: every source is a number of 1 um by 4 um fingers of the
* same diode, about 63 nA each at tt. Fingers of unequal width drifted 15%
* against each other over temperature; feeds of 2 um channels gained 80% of
* their current over their drain's range
xpb_feed pb ng vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb_d pb pb vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpb_c pb vdd cap_cmim w=8u l=8u
* comparators: their delay follows this line's current, which a 10 um feed
* makes fall about 5% from the cold to the hot end; with it the comparators'
* delay drifts against the slicer's and the gates', and the lag stays within
* 0.13 ns between the ends (timing bench)
xpc_feed pc ng vss vss sg13_lv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc_d pc pc vdd vdd sg13_lv_pmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xpc_c pc vdd cap_cmim w=8u l=8u

* half set 0
* window while ina is below inb (s low). Hold h0 charges over the half where
* s is high with 4 fingers into 6 unit caps (0.28 V at tt); ramps r0o and
* r0c run from zero over the half where s is low with 7 fingers into 2 caps
* and 5 into 3: they cross the hold at 0.19 and 0.40 of the half period,
* early by the chain's delay (slicer about 4 ns, comparators 9 and 12 ns),
* so that the pulse is about 51 degrees centred 3.6 ns after the trough of
* ina - inb (timing bench at tt)
* hold: a pmos switch gated by sb opens before the pmos dump gated by s
* closes; with nmos switches the order reversed and the dump bled up to
* 34 mV off the hold at the hot end
xh0_i h0_s pb vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xh0_sw h0 sb h0_s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh0_dump vss s h0_s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 2.5 um unit caps, one size for every hold and ramp
xh0_c1 h0 vss cap_cmim w=2.5u l=2.5u
xh0_c2 h0 vss cap_cmim w=2.5u l=2.5u
xh0_c3 h0 vss cap_cmim w=2.5u l=2.5u
xh0_c4 h0 vss cap_cmim w=2.5u l=2.5u
xh0_c5 h0 vss cap_cmim w=2.5u l=2.5u
xh0_c6 h0 vss cap_cmim w=2.5u l=2.5u
* emptied by a 0.8 ns pulse at the start of its charge; 1 um so that the
* hold is empty within the pulse
xh0_rst h0 rst0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* at rest the holds sit at vdd and the ramps at vss, so that every
* comparator starts decided
xh0_rest h0 restb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the ramp sources run from the other set's closing to the end of their own
* half: before it their current goes into the ramp's reset, which also takes
* the charge of the source's drain left at vdd while they were off
xg0 s c1b g0 vdd vss hyaquad_timing_nand2
xr0o_i r0o_s pb vdd vdd sg13_lv_pmos w=7u l=4u ng=7 as=1.48p ad=1.48p ps=11u pd=11u
* nmos switches pass the ramp's 0 to 0.6 V with the source's drain on the ramp
xr0o_sw r0o_s g0 r0o vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0o_c1 r0o vss cap_cmim w=2.5u l=2.5u
xr0o_c2 r0o vss cap_cmim w=2.5u l=2.5u
xr0o_rst r0o s vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0c_i r0c_s pb vdd vdd sg13_lv_pmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xr0c_sw r0c_s g0 r0c vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr0c_c1 r0c vss cap_cmim w=2.5u l=2.5u
xr0c_c2 r0c vss cap_cmim w=2.5u l=2.5u
xr0c_c3 r0c vss cap_cmim w=2.5u l=2.5u
xr0c_rst r0c s vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmp0o r0o h0 o0 o0b s sb pc vdd vss hyaquad_timing_compare
xcmp0c r0c h0 c0 c0b s sb pc vdd vss hyaquad_timing_compare
* w0 = opened and not closed
xw0 o0b c0 w0 vdd vss hyaquad_timing_nor2

* half set 1
* window while ina is above inb (s high); as set 0 with s and sb swapped
xh1_i h1_s pb vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xh1_sw h1 s h1_s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1_dump vss sb h1_s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xh1_c1 h1 vss cap_cmim w=2.5u l=2.5u
xh1_c2 h1 vss cap_cmim w=2.5u l=2.5u
xh1_c3 h1 vss cap_cmim w=2.5u l=2.5u
xh1_c4 h1 vss cap_cmim w=2.5u l=2.5u
xh1_c5 h1 vss cap_cmim w=2.5u l=2.5u
xh1_c6 h1 vss cap_cmim w=2.5u l=2.5u
xh1_rst h1 rst1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh1_rest h1 restb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xg1 sb c0b g1 vdd vss hyaquad_timing_nand2
xr1o_i r1o_s pb vdd vdd sg13_lv_pmos w=7u l=4u ng=7 as=1.48p ad=1.48p ps=11u pd=11u
xr1o_sw r1o_s g1 r1o vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1o_c1 r1o vss cap_cmim w=2.5u l=2.5u
xr1o_c2 r1o vss cap_cmim w=2.5u l=2.5u
xr1o_rst r1o sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1o_rest r1o rest vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1c_i r1c_s pb vdd vdd sg13_lv_pmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xr1c_sw r1c_s g1 r1c vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1c_c1 r1c vss cap_cmim w=2.5u l=2.5u
xr1c_c2 r1c vss cap_cmim w=2.5u l=2.5u
xr1c_c3 r1c vss cap_cmim w=2.5u l=2.5u
xr1c_rst r1c sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr1c_rest r1c rest vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmp1o r1o h1 o1 o1b sb s pc vdd vss hyaquad_timing_compare
xcmp1c r1c h1 c1 c1b sb s pc vdd vss hyaquad_timing_compare
xw1 o1b c1 w1 vdd vss hyaquad_timing_nor2

* hold resets
* a pulse at the edge that starts each hold's charge: s delayed through two
* inverters of 1 um channels, the same for both holds. At 0.5 ns it left
* 20 to 40 mV on the holds and their ratio drifted with temperature
xsdb_n sdb s vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdb_p sdb s vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsd_n sd sdb vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsd_p sd sdb vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsdx_n sdx sd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsdx_p sdx sd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrst0 sb sd rst0 vdd vss hyaquad_timing_nor2
xrst1 s sdx rst1 vdd vss hyaquad_timing_nor2

* pulses and freewheel, break before make
* upa low: drva to vdd and drvb to vss (window 0); upb low: the other way.
* A pulse waits for fwd, high once the freewheel command has been off for
* two gates, and the freewheel waits for both pulse commands to be off
xpa w0 run fwd upa vdd vss hyaquad_timing_nand3
xpb w1 run fwd upb vdd vss hyaquad_timing_nand3
xnw w0 w1 nw vdd vss hyaquad_timing_nor2
xfwb_n1 fwb armed fwb_1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfwb_n2 fwb_1 nw fwb_2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfwb_n3 fwb_2 upa fwb_3 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfwb_n4 fwb_3 upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfwb_p1 fwb armed vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfwb_p2 fwb nw vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfwb_p3 fwb upa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfwb_p4 fwb upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfw_n fw fwb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfw_p fw fwb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfd_n fwd fw vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfd_p fwd fw vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* freewheel switch
* the drains sit near mid-rail while it is on, where a gate at vdd leaves
* kilo-ohms at slow_cold; its gate is lifted by a bootstrap cap referred to
* the drains, so every oxide sees about vdd
xfw drva fg drvb vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19u
* 0.2 pF against about 40 fF on fg keeps 0.83 of vdd across the gate
xcb bt bb cap_cmim w=11.5u l=11.5u
* bottom plate to vss while off, to both drains while on, so that it
* starts between them while the freewheel pulls them together
xbb_off bb fwb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbb_ona bb fg drva vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb_onb bb fg drvb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* top plate charged to vdd while off by an nmos whose gate a small pump lifts
* to twice vdd; a pmos there would see the top plate's 1.8 V on its gate
xbt_on vdd bq bt vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbq_c fwb bq cap_cmim w=6.0u l=6.0u
xbq_r vdd bq2 bq vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbq2_c fw bq2 cap_cmim w=6.0u l=6.0u
xbq2_r vdd bq bq2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* diodes from vdd hold both pump nodes within a threshold of vdd at power-up;
* left to the pump alone they floated and the operating point failed at
* slow_cold
xbq_d vdd vdd bq vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbq2_d vdd vdd bq2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* top plate to the gate while on; its well rides on the top plate, the
* highest node of the bootstrap
xfg_on bt fx fg bt sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* its gate at vdd while off and on the bottom plate while on
xfx_off fx fw vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfx_on fx fw bb vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate to vss while off, through a cascode at vdd that keeps the lifted gate
* off the lower device's oxide
xfg_cas fg vdd fg_x vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfg_off fg_x fwb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pulse switches
* 16 um nmos and a pmos of 56 um: 37 ohm at tt and 47 at slow_cold
* (timing bench)
xpna drva dna vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19u
xppa drva upa_g vdrv vdrv sg13_lv_pmos w=56u l=0.13u ng=8 as=12.7p ad=10.6p ps=73.6u pd=59u
xpnb drvb dnb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19u
xppb drvb upb_g vdrv vdrv sg13_lv_pmos w=56u l=0.13u ng=8 as=12.7p ad=10.6p ps=73.6u pd=59u
* gate drivers for about 25 fF of nmos gate and 70 fF of pmos gate;
* drvb's nmos follows upa, drva's follows upb
xdna_n dna upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdna_p dna upb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdnb_n dnb upa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnb_p dnb upa vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xupax_n upax upa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xupax_p upax upa vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupa_n upa_g upax vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupa_p upa_g upax vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xupbx_n upbx upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xupbx_p upbx upb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupb_n upb_g upbx vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupb_p upb_g upbx vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* rotation count
* each period of the slicer moves 13 fF of charge into 0.1 pF, the ratio of
* the former 54 fF into 0.4 pF at a quarter of the switched charge; it is
* emptied only at rest, so the windows stay armed through the shut-down hold
xcnt_p cnt_a sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcnt_n cnt_a sb cnt_b vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcnt_ca cnt_a vss cap_cmim w=3u l=3u
xcnt_cb cnt_b vss cap_cmim w=8.15u l=8.15u
xcnt_rst cnt_b rest vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cnt_b reaches only a threshold below vdd through the pass device; once
* counted it is lifted to vdd, so that cntb's inverter carries no current
xcnt_keep cnt_b cntb vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* long channels: cnt_b crosses the threshold slowly, once
xcntb_n cntb cnt_b vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcntb_p cntb cnt_b vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcnto_n counted cntb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcnto_p counted cntb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends hyaquad_timing

* window comparator: out high once ramp is above hold, while off is low
.subckt hyaquad_timing_compare ramp hold out outb off offb pc vdd vss
* 1 um by 0.5 um inputs: about 7 mV of offset sigma against a hold near
* 0.28 V at tt
xin_r cm_d ramp cm_t vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_h first hold cm_t vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld_d cm_d cm_d vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xld_o first cm_d vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail of 4 fingers, about 0.29 uA, on only in its own half
xtl tl_x pc vdd vdd sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xtl_sw cm_t off tl_x vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* tail and first stage pulled to vss while off: left floating, the tail
* failed the operating point at slow_cold
xtl_off cm_t off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfirst_off first off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* second stage on a one-finger load; emptied high at the start of the
* off half
xcs outb first vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs_ld outb pc vdd vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs_off outb offb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xout_n out outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xout_p out outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends hyaquad_timing_compare

* gates of 0.3 um nmos, the pmos widened for its stack; their loads are a few
* gate inputs
.subckt hyaquad_timing_nor2 a b y vdd vss
xp1 y_1 a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 y b y_1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends hyaquad_timing_nor2

.subckt hyaquad_timing_nand2 a b y vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1 y a y_1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y_1 b vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends hyaquad_timing_nand2

.subckt hyaquad_timing_nand3 a b c y vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp3 y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1 y a y_1 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn2 y_1 b y_2 vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3 y_2 c vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends hyaquad_timing_nand3
