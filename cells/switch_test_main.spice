* ============================================================================
* switch_test_main.spice : main sampling switch candidate in deep n-well
* ============================================================================

* The isolated p-well is tied to the source; W is the deep n-well tie.
.subckt switch_test_main S D G W
XM1 D G S S sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=10
.ends
