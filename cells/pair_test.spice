* ============================================================================
* pair_test.spice : matched switch pair of four fingers a side
* ============================================================================

.subckt pair_test SA DA GA SB DB GB B
XMA DA GA SA B sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=4
XMB DB GB SB B sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=4
.ends
