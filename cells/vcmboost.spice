* ============================================================================
* vcmboost.spice : bootstrapped gate drive of the switches to VCM
* ============================================================================

* GATE follows PHI, at VSS when PHI is low and at about VCM + VDD when PHI
* is high. B and T are the bootstrap capacitor's plates. MB2 and M6 sit in
* a p-well on B, M7 in a p-well on P, and MC and M8 in an n-well on T, each
* well of its own.
.subckt vcmboost VDD VSS PHI VCM GATE

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* EN follows PHI after two gates, END after four more
XN1    ENB   PHI   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1    ENB   PHI   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN2    EN    ENB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP2    EN    ENB   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XN3    END1  EN    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3    END1  EN    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN4    END2  END1  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP4    END2  END1  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN7    END3  END2  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP7    END3  END2  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN8    END   END3  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP8    END   END3  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15

* PU = NAND(PHI, END): B is held at VSS until T has joined GATE
XN5A   N5M   PHI   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XN5B   PU    END   N5M   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP5A   PU    PHI   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XP5B   PU    END   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

* PD = NOR(PHI, EN): GATE is discharged only once T has left it
XN6A   PD    PHI   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XN6B   PD    EN    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP6A   P6M   PHI   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP6B   PD    EN    P6M   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15

* ----------------------------------------------------------------------------
* Bootstrap capacitor and its switches
* ----------------------------------------------------------------------------

* MC charges T to VDD while GATE is low and is cut off by GATE itself
XCB    T     B     sky130_fd_pr__cap_mim_m3_1 W=15 L=13
XMC    T     GATE  VDD   T   sky130_fd_pr__pfet_01v8 W=1 L=0.15 m=2
XMB1   B     PU    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=6
XMB2   B     GATE  VCM   B   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
XM6    X     EN    B     B   sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4    X     EN    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XM8    GATE  X     T     T   sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 m=4

* ----------------------------------------------------------------------------
* Gate discharge
* ----------------------------------------------------------------------------

XM7    GATE  VDD   P     P   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4
XM10   P     PD    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
.ends
