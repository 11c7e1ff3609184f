jullowpass capacitor array: the three node capacitances and the bridge at 100 kHz

* one copy of the array for each node driven, the other pins held
* Every pin sits at half the supply, near the nodes' common mode.
* Each driven node sees +-0.5 V, so its current in amperes over 2 pi f is its differential capacitance.
vnode1_p a1p 0 dc {vdd/2} ac 0.5
vnode1_n a1n 0 dc {vdd/2} ac -0.5
vbridge_p a3p 0 {vdd/2}
vbridge_n a3n 0 {vdd/2}
xarray1 a1p a1n a2p a2n a3p a3n 0 capacitor_array
vhold1_2p a2p 0 {vdd/2}
vhold1_2n a2n 0 {vdd/2}

vnode2_p b2p 0 dc {vdd/2} ac 0.5
vnode2_n b2n 0 dc {vdd/2} ac -0.5
xarray2 b1p b1n b2p b2n b3p b3n 0 capacitor_array
vhold2_1p b1p 0 {vdd/2}
vhold2_1n b1n 0 {vdd/2}
vhold2_3p b3p 0 {vdd/2}
vhold2_3n b3n 0 {vdd/2}

vnode3_p c3p 0 dc {vdd/2} ac 0.5
vnode3_n c3n 0 dc {vdd/2} ac -0.5
xarray3 c1p c1n c2p c2n c3p c3n 0 capacitor_array
vhold3_1p c1p 0 {vdd/2}
vhold3_1n c1n 0 {vdd/2}
vhold3_2p c2p 0 {vdd/2}
vhold3_2n c2n 0 {vdd/2}

* each side of node 1 to ground with node 3 held, the load of its cmfb loop
vcommon_p d1p 0 dc {vdd/2} ac 1
vcommon_n d1n 0 dc {vdd/2} ac 1
xarray4 d1p d1n d2p d2n d3p d3n 0 capacitor_array
vhold4_2p d2p 0 {vdd/2}
vhold4_2n d2n 0 {vdd/2}
vhold4_3p d3p 0 {vdd/2}
vhold4_3n d3n 0 {vdd/2}

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2*pi*100k
let c_node1_pf = imag(i(vnode1_n) - i(vnode1_p))/2/omega*1e12
let c_node2_pf = imag(i(vnode2_n) - i(vnode2_p))/2/omega*1e12
let c_node3_pf = imag(i(vnode3_n) - i(vnode3_p))/2/omega*1e12
let c_bridge_pf = imag(i(vbridge_p) - i(vbridge_n))/omega*1e12
let c_node1_side_pf = -imag(i(vcommon_p))/omega*1e12

* ratios against the undrawn schematic array at typical (16.941, 10.573, 16.446 and 2.153 pF)
let error_node2 = abs(c_node2_pf/c_node1_pf/0.624107 - 1)*100
let error_node3 = abs(c_node3_pf/c_node1_pf/0.970781 - 1)*100
let error_bridge = abs(c_bridge_pf/c_node1_pf/0.127088 - 1)*100
let worst_pair = (error_node2 + error_node3 + abs(error_node2 - error_node3))/2
let ratio_error_pct = (worst_pair + error_bridge + abs(worst_pair - error_bridge))/2
echo "c_node1_pf = $&c_node1_pf"
echo "c_node2_pf = $&c_node2_pf"
echo "c_node3_pf = $&c_node3_pf"
echo "c_bridge_pf = $&c_bridge_pf"
echo "c_node1_side_pf = $&c_node1_side_pf"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
