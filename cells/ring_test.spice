* ============================================================================
* ring_test.spice : isolated switch in a p-tap and an n-well ring
* ============================================================================

* PTAP is the substrate, NWELL the n-well ring, W the switch's deep n-well.
.subckt ring_test S D G W PTAP NWELL
XM1 D G S S sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
.ends
