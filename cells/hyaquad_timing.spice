* hyaquad window timing of one stage pair
* Times and switches the three-level drive of stages k and k+2 from their
* input pair: ina = ph[k+1], inb = ph[k+3]. The pulse switches draw on vdrv,
* the timing logic on vdd. In each half period of the slicer a ramp
* started at the slicer edge is compared with a hold cap charged over the
* previous half, so the window opens and closes at ratios of matched currents
* of the half period, whatever the bias, the caps, vdd or the frequency.
.subckt hyaquad_timing ina inb drva drvb ng run armed rest counted vdrv vdd vss

* slicer
* differential, so the in-phase and two-phase patterns give no edges; 1.4 uA
* from two copies of the bias core's diode, about 4 ns from the crossing of
* its inputs to s
xsl_a sl_d ina sl_t vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl_b sl_o inb sl_t vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsl_md sl_d sl_d vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_mo sl_o sl_d vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_t sl_t ng vss vss sg13_lv_nmos w=8u l=2u ng=2 as=1.7p ad=1.36p ps=10.7u pd=7.36u
* at rest the pair carries nothing and its output would float at mid-rail;
* pulled up, not down: pulled down, the pair ran 18 uA backwards from the
* mirror's diode through the output pull-down
xrestb_n restb rest vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrestb_p restb rest vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_rest sl_o restb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* sl_o is high while ina is below inb; s is high while ina is above inb
xsb_n sb sl_o vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb_p sb sl_o vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_n s sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs_p s sb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ramp currents
* a pmos diode fed 0.35 uA by half the bias core's diode; each 1 um of
* mirror width is one unit, near 0.1 uA (3.75 V/us on the hold at tt)
xpb_feed pb ng vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb_d pb pb vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u
* the comparators' tails and loads on a line of their own, so that their
* switching does not kick the ramps' currents
xpc_feed pc ng vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc_d pc pc vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u
xpb_c pb vdd cap_cmim w=8u l=8u
xpc_c pc vdd cap_cmim w=8u l=8u

* half set 0: window while ina is below inb (s low)
* hold h0 charges over the half where s is high with 3 units into 78 fF,
* ramps r0o and r0c run from zero over the half where s is low with 9 units
* into 45 fF and 5 units into 51 fF: they cross the hold at 0.19 and 0.39
* of the half period, early by the chain's delay (slicer about 4 ns,
* comparators about 10 ns), so that the pulse is 46 to 55 degrees centred
* within 6 ns of the trough of ina - inb (timing bench). A ramp's current is
* steered to vss while it rests, so that its source does not rise to vdd
* and dump its charge on the ramp as the switch closes, a 50 mV step
xh0_i h0_s pb vdd vdd sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xh0_sw h0 sb h0_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh0_dump vss s h0_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh0_c h0 vss cap_cmim w=7.2u l=7.2u
xh0_rst h0 rst0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0o_i r0o_s pb vdd vdd sg13_lv_pmos w=9u l=2u ng=3 as=2.04p ad=1.36p ps=13.4u pd=8.68u
xr0o_sw r0o s r0o_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0o_dump vss sb r0o_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0o_c r0o vss cap_cmim w=5.48u l=5.48u
xr0o_rst r0o s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr0c_i r0c_s pb vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=11.4u pd=11.4u
xr0c_sw r0c s r0c_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0c_dump vss sb r0c_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0c_c r0c vss cap_cmim w=5.82u l=5.82u
xr0c_rst r0c s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmp0o r0o h0 o0 s pc vdd vss hyaquad_timing_compare
xcmp0c r0c h0 c0 s pc vdd vss hyaquad_timing_compare

* half set 1: window while ina is above inb (s high)
xh1_i h1_s pb vdd vdd sg13_lv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xh1_sw h1 s h1_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh1_dump vss sb h1_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh1_c h1 vss cap_cmim w=7.2u l=7.2u
xh1_rst h1 rst1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1o_i r1o_s pb vdd vdd sg13_lv_pmos w=9u l=2u ng=3 as=2.04p ad=1.36p ps=13.4u pd=8.68u
xr1o_sw r1o sb r1o_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1o_dump vss s r1o_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1o_c r1o vss cap_cmim w=5.48u l=5.48u
xr1o_rst r1o sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr1c_i r1c_s pb vdd vdd sg13_lv_pmos w=5u l=2u as=1.7p ad=1.7p ps=11.4u pd=11.4u
xr1c_sw r1c sb r1c_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1c_dump vss s r1c_s vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr1c_c r1c vss cap_cmim w=5.82u l=5.82u
xr1c_rst r1c sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcmp1o r1o h1 o1 sb pc vdd vss hyaquad_timing_compare
xcmp1c r1c h1 c1 sb pc vdd vss hyaquad_timing_compare

* hold resets
* each hold is emptied by a short pulse at the edge that starts its charge:
* emptied only once its window had closed, a hold that had crept to vdd
* at rest was never compared again and the windows never opened. sd follows
* s about 1 ns late through two inverters of 0.5 um channels, equal
* on both edges: one slow edge held a hold in reset for 9 ns
xsdb_n sdb s vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdb_p sdb s vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsd_n sd sdb vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsd_p sd sdb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst0 sb sd rst0 vdd vss hyaquad_timing_nor2
xrst1 s sdb rst1 vdd vss hyaquad_timing_nor2

* windows
* w0 = not s and opened and not closed
xo0b_n o0b o0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo0b_p o0b o0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw0 s o0b c0 w0 vdd vss hyaquad_timing_nor3
xo1b_n o1b o1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xo1b_p o1b o1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xw1 sb o1b c1 w1 vdd vss hyaquad_timing_nor3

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
xbq_c fwb bq cap_cmim w=6u l=6u
xbq_r vdd bq2 bq vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbq2_c fw bq2 cap_cmim w=6u l=6u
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
* 16 um nmos and the pmos three times wider for the same resistance: the
* pmos measures 43 ohm at tt but 55 at slow_cold, over the 50 aimed at
* (timing bench)
xpna drva dna vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19u
xppa drva upa_g vdrv vdrv sg13_lv_pmos w=48u l=0.13u ng=8 as=10.6p ad=9.12p ps=62.4u pd=52.9u
xpnb drvb dnb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=28.2u pd=19u
xppb drvb upb_g vdrv vdrv sg13_lv_pmos w=48u l=0.13u ng=8 as=10.6p ad=9.12p ps=62.4u pd=52.9u
* gate drivers for about 25 fF of nmos gate and 70 fF of pmos gate;
* drvb's nmos follows upa, drva's follows upb
xdna_n dna upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdna_p dna upb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdnb_n dnb upa vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnb_p dnb upa vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xupax_n upax upa vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupax_p upax upa vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xupa_n upa_g upax vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupa_p upa_g upax vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xupbx_n upbx upb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xupbx_p upbx upb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xupb_n upb_g upbx vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupb_p upb_g upbx vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* rotation count
* each period of the slicer moves 50 fF of charge into 0.4 pF: counted rises
* after four to six periods (ring at tt, schematic); it is emptied only at rest, so the windows stay
* armed through the shut-down hold
xcnt_p cnt_a sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcnt_n cnt_a sb cnt_b vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcnt_ca cnt_a vss cap_cmim w=6u l=6u
xcnt_cb cnt_b vss cap_cmim w=16.3u l=16.3u
xcnt_rst cnt_b rest vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long channels: cnt_b crosses the threshold slowly, once
xcntb_n cntb cnt_b vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcntb_p cntb cnt_b vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcnto_n counted cntb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcnto_p counted cntb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hyaquad_timing

* window comparator: out high once ramp is above hold, while off is low
.subckt hyaquad_timing_compare ramp hold out off pc vdd vss
* 1 um by 0.5 um inputs: about 7 mV of offset sigma against a hold near
* 0.26 V at tt, 3% of the window's edge
xin_r cm_d ramp cm_t vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin_h first hold cm_t vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld_d cm_d cm_d vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xld_o first cm_d vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* tail on only in its own half
xtl tl_x pc vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=9.36u pd=9.36u
xtl_sw cm_t off tl_x vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the tail node pulled to vss while off: left floating, it failed the
* operating point at slow_cold
xtl_off cm_t off vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfirst_off first off vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second stage: with the first alone its output crept up over about 10 ns
xcs second first vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs_ld second pc vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_n out second vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_p out second vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hyaquad_timing_compare

.subckt hyaquad_timing_nor2 a b y vdd vss
xp1 y_1 a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 y b y_1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends hyaquad_timing_nor2

.subckt hyaquad_timing_nor3 a b c y vdd vss
xp1 y_1 a vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2 y_2 b y_1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp3 y c y_2 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 y c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends hyaquad_timing_nor3

.subckt hyaquad_timing_nand3 a b c y vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 y a y_1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn2 y_1 b y_2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn3 y_2 c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends hyaquad_timing_nand3
