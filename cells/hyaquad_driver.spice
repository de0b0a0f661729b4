* hyaquad stage driver
.subckt hyaquad_driver in drv en hold fast fastb vbn vbp vdd vss

* output pair
* about 0.9 mS at the 43 uA rest current; 31 ohm with a full gate, about
* 160 ohm with the 0.95 V that the coupled gate reaches
xmn drv gn vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
* three times the nmos width for equal strength and a mid-rail threshold
xmp drv gp vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* nmos gate coupling
* 1.9 pF against 0.2 pF at the gate passes 90% of the phase swing
xccn in xn cap_cmim w=36u l=36u
* gate lag: 37 kOhm into 0.18 pF behind 7 kOhm, beside about 40 fF of nmos
* gate: about 14 degrees at 7 MHz, which holds the large-signal ring at
* about 0.91 of the LC resonance (ring and loopgain benches, extracted, tt).
* The 7 kOhm puts a zero near 125 MHz, so the lag grows more slowly above
* 7 MHz and the in-phase point crosses higher, where the tank passes less:
* 0.89 where a plain 40 kOhm pole gave 1.09
* (ss, 1.08 V, 85 C, code 0000, inductors 3% high; loopgain deck,
* extracted core), for 1 to 3% less quadrature gain. rppd, whose value
* holds over temperature: in rhigh the lag moved the ring 3.6% from -20 to
* 85 C
xrpn xn gn vss rppd w=0.5u l=71.1u
xrzn gn zn vss rppd w=0.5u l=13.5u
xcgn zn vss cap_cmim w=10.95u l=10.95u
* 250 kOhm to the bias line: high-pass corner near 300 kHz
xrbn vbn gn vss rhigh w=0.5u l=84.6u

* pmos gate coupling
xccp in xp cap_cmim w=36u l=36u
* the same network beside about 120 fF of pmos gate: 32 kOhm into 0.2 pF
* behind 7 kOhm, about 17 degrees at 7 MHz
xrpp xp gp vss rppd w=0.5u l=61.5u
xrzp gp zp vss rppd w=0.5u l=13.5u
xcgp zp vdd cap_cmim w=11.55u l=11.55u
xrbp vbp gp vss rhigh w=0.5u l=84.6u

* fast settle: for about 1 us after en rises the gates sit on the bias
* lines through these switches, not through 250 kOhm and their 2 pF of
* coupling, which alone would take 4 us to bring the rest current within 5%
* 0.5 um long: a few tens of kOhm on, so a gate follows its line within
* about 0.1 us, and little leakage when a phase swings the gate a few
* hundred mV past the rail
xfastn gn fast vbn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfastp gp fastb vbp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate control
* hold is high only after en falls, for the shut-down
xholdb_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdb_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* off = nor(en, hold)
xoff_p1 off_x en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_p2 off hold off_x vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_n1 off en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_n2 off hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate pull-off and hold switches
* weak on purpose: at the end of the hold the nmos turns off over about 0.5 us,
* so the 0.12 mA that the load still draws through the inductor dies out
* before the drain is released; 0.3 um is the narrowest finger that takes contacts
xpulln gn off vss vss sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdn gn holdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the pmos is held off by the same edge of holdb that holds the nmos on, so
* no gap opens between the two when en falls; driven from en, the pmos let go
* about 1 ns before the nmos was held, and the drains flew 0.25 V past the
* rails on the extracted core. With en low and no hold, gp sits on vbp,
* which is at vdd
xpullp gp holdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends hyaquad_driver
