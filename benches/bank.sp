hyaquad bank 0 steps at ph0 from an AC run at 7 MHz, ring off

* supplies and rest levels
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* one core for each code of bank 0, each ph0 fed through 1 kOhm
* the other banks sit at 1000
vnode0 source0 0 dc {vdd/2} ac 1
rnode0 source0 node0 1k
xcore0 0 mid mid mid mid node0 mid mid mid
+ 0 0 0 0 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd vdd 0 hyaquad_core
vnode1 source1 0 dc {vdd/2} ac 1
rnode1 source1 node1 1k
xcore1 0 mid mid mid mid node1 mid mid mid
+ vdd 0 0 0 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd vdd 0 hyaquad_core
vnode2 source2 0 dc {vdd/2} ac 1
rnode2 source2 node2 1k
xcore2 0 mid mid mid mid node2 mid mid mid
+ 0 vdd 0 0 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd vdd 0 hyaquad_core
vnode3 source3 0 dc {vdd/2} ac 1
rnode3 source3 node3 1k
xcore3 0 mid mid mid mid node3 mid mid mid
+ 0 0 vdd 0 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd vdd 0 hyaquad_core
vnode4 source4 0 dc {vdd/2} ac 1
rnode4 source4 node4 1k
xcore4 0 mid mid mid mid node4 mid mid mid
+ 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd 0 0 0 vdd vdd 0 hyaquad_core

.control
set num_threads=1
ac lin 1 7meg 7meg
let c0 = imag(-i(vnode0)/v(node0))/(2*pi*7e6)
let c1 = imag(-i(vnode1)/v(node1))/(2*pi*7e6)
let c2 = imag(-i(vnode2)/v(node2))/(2*pi*7e6)
let c3 = imag(-i(vnode3)/v(node3))/(2*pi*7e6)
let c4 = imag(-i(vnode4)/v(node4))/(2*pi*7e6)
let lsb_ff = (c1 - c0)*1e15
let bit1_ff = (c2 - c0)*1e15
let bit2_ff = (c3 - c0)*1e15
let bit3_ff = (c4 - c0)*1e15
let weight1_err_pct = 100*(bit1_ff/(2*lsb_ff) - 1)
let weight2_err_pct = 100*(bit2_ff/(4*lsb_ff) - 1)
let weight3_err_pct = 100*(bit3_ff/(8*lsb_ff) - 1)
let node_pf = c4*1e12
print lsb_ff bit1_ff bit2_ff bit3_ff weight1_err_pct weight2_err_pct weight3_err_pct node_pf
.endc
.end
