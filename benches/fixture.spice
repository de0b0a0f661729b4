* board fixture for one phase
.subckt hyaquad_board drv ph mid lind=33u
* series resistance for Q = 30 at 7 MHz
lind drv x {lind}
rind x ph {6.2832*7e6*lind/30}
* pads
cdrv drv 0 0.5p
cph ph 0 0.5p
* adiabatic core
cload ph mid 10p
rload ph mid 5k
.ends hyaquad_board
