mirror_ratio : output to input current ratio of mirror_test
* ============================================================================
* mirror_ratio.sp : 1:4 ratio error of mirror_test at half supply
* ============================================================================

* 10 uA into the reference, output held at VDD/2
IIN   0   IN  dc 10u
VOUT  OUT 0   dc {vdd/2}
xdut  IN OUT 0 0 mirror_test

.control
op
let signed = 100 * (-i(VOUT) / (4 * 10u) - 1)
let error  = abs(signed)
echo "ratio_error = $&error"
echo "ratio_signed = $&signed"
echo "vgs = $&v(IN)"
.endc

.end
