* ============================================================================
* switch_test_min.spice : smallest single-finger switch on a p-tap
* ============================================================================

.subckt switch_test_min S D G B
XM1 D G S B sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends
