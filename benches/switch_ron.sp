switch_ron : main switch candidate on-resistance over the input range
* ============================================================================
* switch_ron.sp : Ron of switch_test_main at constant VGS
* ============================================================================

* Source swept, gate riding 1.8 V above it, 5 mV across the channel
VS   S 0 dc 0.65
VGS  G S dc 1.8
VDS  D S dc 0.005
VW   W 0 dc {vdd}
xdut S D G W switch_test_main

.control
dc VS 0.65 1.15 0.01
let ron = 0.005 / abs(i(VDS))
let ron_worst = vecmax(ron)
meas dc ron_vcm find ron at=0.9
echo "ron_max = $&ron_worst"
echo "ron_vcm = $&ron_vcm"
.endc

.end
