* ============================================================================
* switch_test_wide.spice : many-finger switch on a p-tap
* ============================================================================

.subckt switch_test_wide S D G B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1.0 L=0.3 m=16
.ends
