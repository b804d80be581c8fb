pair_ron : Ron of both sides of the switch pair over the input range
* ============================================================================
* pair_ron.sp : Ron of each side of pair_test and their difference
* ============================================================================

* Both sources swept together, each gate riding 1.8 V above its source,
* 5 mV across each channel, body at ground
VS   S  0 dc 0.65
VGA  GA S dc 1.8
VGB  GB S dc 1.8
VDA  DA S dc 0.005
VDB  DB S dc 0.005
VB   B  0 dc 0
xdut S DA GA S DB GB B pair_test

.control
dc VS 0.65 1.15 0.01
let ron_a = 0.005 / abs(i(VDA))
let ron_b = 0.005 / abs(i(VDB))
let difference = 200 * abs(ron_a - ron_b) / (ron_a + ron_b)
let ron_a_max = vecmax(ron_a)
let ron_b_max = vecmax(ron_b)
let difference_max = vecmax(difference)
echo "ron_a = $&ron_a_max"
echo "ron_b = $&ron_b_max"
echo "ron_difference = $&difference_max"
.endc

.end
