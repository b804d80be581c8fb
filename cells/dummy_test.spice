* ============================================================================
* dummy_test.spice : sampling switch with its dummy on the hold node
* ============================================================================

.subckt dummy_test IN H CK CKB B
XM1 H CK IN B sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=4
XM2 H CKB H B sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=2
.ends
