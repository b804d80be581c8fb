* bootswitch with a truncated instance line
.subckt bootswitch VDD VSS CLK IN OUT
XCB    CTOP  CBOTTOM sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XM12   CBOTTOM PU  VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=3
XM6    X     EN    CBOTTOM CBOTTOM sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4    X     EN    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XM8    GATE  X     CTOP  CTOP sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 m=4
XM7    GATE  VDD   P     P   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4
XM9    CBOTTOM GATE IN
XM11   OUT   GATE  IN    IN  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=10
.ends
