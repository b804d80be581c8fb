* ============================================================================
* mim_test.spice : two 8-unit MiM sides in a dummy ring
* ============================================================================

* Each side is 8 units of 8.35 x 8.35 um; the 20 ring units have both plates
* on DUMMY.
.subckt mim_test TOPP BOTP TOPN BOTN DUMMY
XCP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=8.35 L=8.35 m=8
XCN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=8.35 L=8.35 m=8
XCD DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=8.35 L=8.35 m=20
.ends
