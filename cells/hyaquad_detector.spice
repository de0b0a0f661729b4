.subckt hyaquad_detector_slicer phase enable high low vdd vss
* source-gated threshold inverter
xup_sense sense phase vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice n for a mid-rail threshold
xdown_sense sense phase foot vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast edge on a slow ramp, 6 fF on the phase
xfoot foot enable vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four times the input device, little drop
xreset sense enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds only a gate when disabled
* squaring
xup_high high sense vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sharp edge into two gates
xdown_high high sense vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sharp edge into two gates
xup_low low high vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as high, matched edges
xdown_low low high vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as high, matched edges
.ends hyaquad_detector_slicer

.subckt hyaquad_detector_xor first first_low second second_low out vdd vss
* equality core
xup_first_low upper_low first vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of two, twice the nmos
xup_second_low core second upper_low vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of two, twice the nmos
xup_first_high upper_high first_low vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of two, twice the nmos
xup_second_high core second_low upper_high vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stack of two, twice the nmos
xdown_first_high lower_high first vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives only the output stage
xdown_second_low core second_low lower_high vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives only the output stage
xdown_first_low lower_low first_low vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives only the output stage
xdown_second_high core second lower_low vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives only the output stage
* output stage
xup_out out core vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; on-resistance equal to the nmos
xdown_out out core vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; on-resistance 1 percent of the first resistor
.ends hyaquad_detector_xor

.subckt hyaquad_detector_filter in out vss
xfirst_resistor in middle vss rppd w=0.5u l=58.8u b=0 ; 30 kOhm, 0.24 us with the first capacitor
xfirst_capacitor middle vss cap_cmim w=73u l=73u ; 8 pF
xsecond_resistor middle out vss rppd w=0.5u l=58.4u b=9 ; 300 kOhm, ten times the first
xsecond_capacitor out vss cap_cmim w=23.04u l=23.04u ; 0.8 pF, a tenth of the first
.ends hyaquad_detector_filter

.subckt hyaquad_detector_bias enable disable bias vdd vss
xswitch feed disable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresistor feed bias vss rhigh w=0.5u l=15u b=3 ; 180 kOhm, 5 uA at tt
xdiode bias bias vss vss sg13_lv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u ; a quarter of each tail
xoff bias disable vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tails off, no current when disabled
.ends hyaquad_detector_bias

.subckt hyaquad_detector_buffer plus minus out bias disable vdd vss
* nmos pair, pmos mirror
xplus mirror plus tail vss sg13_lv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; weak inversion, offset sigma near 0.5 mV
xminus out minus tail vss sg13_lv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; weak inversion, offset sigma near 0.5 mV
xmirror mirror mirror top vdd sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; low gm against the pair
xsource out mirror top vdd sg13_lv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; low gm against the pair
* supply cut when disabled
* The 2 um pair has a threshold near 0.08 V at ff and 85 C, so with the tail off it still
* leaks about 1 uA from the mirror into the pinned output unless the mirror is cut from vdd.
xheader top disable vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short channel, 12 nA off at fast_hot, 10 mV drop on at slow_cold
xtail tail bias vss vss sg13_lv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 20 uA, the tester cap is the dominant pole
xoff out disable vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pin low when disabled
.ends hyaquad_detector_buffer

.subckt hyaquad_detector_gate high enable gated vdd vss
xup_high gated high vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup_enable gated enable vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdown_high gated high stack vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdown_enable stack enable vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hyaquad_detector_gate

.subckt hyaquad_detector_clock gated out vdd vss
xup_first first gated vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdown_first first gated vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xup_second second first vdd vdd sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xdown_second second first vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xup_out out second vdd vdd sg13_lv_pmos w=64u l=0.13u as=21.76p ad=21.76p ps=128.68u pd=128.68u ; edges near 3 ns into 10 pF
xdown_out out second vss vss sg13_lv_nmos w=32u l=0.13u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; edges near 3 ns into 10 pF
.ends hyaquad_detector_clock

.subckt hyaquad_detector ph0 ph1 ph2 ph3 det_en det01 det12 det23 det30 fout vdd vss
* enable buffer
xup_disable disable det_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum load on the pin
xdown_disable disable det_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum load on the pin
xup_enable enable disable vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; four feet and four resets in nanoseconds
xdown_enable enable disable vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four feet and four resets in nanoseconds
* slicers
xslicer0 ph0 enable high0 low0 vdd vss hyaquad_detector_slicer
xslicer1 ph1 enable high1 low1 vdd vss hyaquad_detector_slicer
xslicer2 ph2 enable high2 low2 vdd vss hyaquad_detector_slicer
xslicer3 ph3 enable high3 low3 vdd vss hyaquad_detector_slicer
* gates
xgate01 high0 low0 high1 low1 pulse01 vdd vss hyaquad_detector_xor
xgate12 high1 low1 high2 low2 pulse12 vdd vss hyaquad_detector_xor
xgate23 high2 low2 high3 low3 pulse23 vdd vss hyaquad_detector_xor
xgate30 high3 low3 high0 low0 pulse30 vdd vss hyaquad_detector_xor
* filters
xfilter01 pulse01 filtered01 vss hyaquad_detector_filter
xfilter12 pulse12 filtered12 vss hyaquad_detector_filter
xfilter23 pulse23 filtered23 vss hyaquad_detector_filter
xfilter30 pulse30 filtered30 vss hyaquad_detector_filter
* output buffers
xbias enable disable bias vdd vss hyaquad_detector_bias
xbuffer01 filtered01 det01 det01 bias disable vdd vss hyaquad_detector_buffer
xbuffer12 filtered12 det12 det12 bias disable vdd vss hyaquad_detector_buffer
xbuffer23 filtered23 det23 det23 bias disable vdd vss hyaquad_detector_buffer
xbuffer30 filtered30 det30 det30 bias disable vdd vss hyaquad_detector_buffer
* frequency output, low when disabled
xtap0 high0 enable gated0 vdd vss hyaquad_detector_gate
xclock gated0 fout vdd vss hyaquad_detector_clock
* Every slicer carries the same gate, so the tap on phase 0 adds no offset to det01 and det30.
xtap1 high1 enable gated1 vdd vss hyaquad_detector_gate
xtap2 high2 enable gated2 vdd vss hyaquad_detector_gate
xtap3 high3 enable gated3 vdd vss hyaquad_detector_gate
.ends hyaquad_detector
