mim_cap : plate-to-plate capacitance of each side of the MiM array
* ============================================================================
* mim_cap.sp : per-side capacitance and P/N ratio of mim_test
* ============================================================================

* Each top plate is driven in turn with every other net at AC ground; the
* current into the bottom plate of the same side gives that side's
* capacitance, so the stray capacitance to other nets is left out.
VTP  TOPP  0 dc 0 ac 1
VBP  BOTP  0 dc 0
VTN  TOPN  0 dc 0 ac 0
VBN  BOTN  0 dc 0
VD   DUMMY 0 dc 0
xdut TOPP BOTP TOPN BOTN DUMMY mim_test

.control
ac lin 1 1meg 1meg
let cp = abs(imag(i(VBP))) / (2 * pi * 1e6) * 1e12
echo "cp = $&cp"
alter @VTP[acmag] = 0
alter @VTN[acmag] = 1
ac lin 1 1meg 1meg
let cn = abs(imag(i(VBN))) / (2 * pi * 1e6) * 1e12
echo "cn = $&cn"
let ratio = ac1.cp / cn
echo "ratio = $&ratio"
.endc

.end
