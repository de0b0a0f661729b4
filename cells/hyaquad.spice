* hyaquad top level
.subckt hyaquad en det_en
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3
+ drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 det01 det12 det23 det30 fout vdd vss
xcore en drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3
+ trim0_0 trim0_1 trim0_2 trim0_3 trim1_0 trim1_1 trim1_2 trim1_3
+ trim2_0 trim2_1 trim2_2 trim2_3 trim3_0 trim3_1 trim3_2 trim3_3 vdd vss hyaquad_core
xdetector ph0 ph1 ph2 ph3 det_en det01 det12 det23 det30 fout vdd vss hyaquad_detector
xwires drv0 drv1 drv2 drv3 ph0 ph1 ph2 ph3 vss hyaquad_wires
.ends hyaquad
