* ============================================================================
* logic_test.spice : clock-phase chain of the bootstrapped switch
* ============================================================================

* A gate of several fingers is written per finger: parallel fingers as W per
* finger with m, and each series pair with its own middle node, as drawn,
* except in the clamped NOR2, whose middle nodes are joined.
.subckt logic_test CLK CK PU PD PHT PHH EN VDD VSS

* Clock buffer
XN1    CKB   CLK   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1    CKB   CLK   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XN2    CK    CKB   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP2    CK    CKB   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15

* Clock delay
XN3    CKD1  CK    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP3    CKD1  CK    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
XN4    CKD   CKD1  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
XP4    CKD   CKD1  VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.35

* HOLDD = NOR(CK, CKD), CKD on the VDD side, the shared middle node tied
* to VDD by XP5C while CK is high
XN5A   HOLDD CK    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
XN5B   HOLDD CKD   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
XP5C   P5M   CKB   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP5B   P5M   CKD   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 m=2
XP5A   HOLDD CK    P5M   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 m=2

* Hold phases, PHT falling slowly
XN6    PHT   HOLDD VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP6    PHT   HOLDD VDD   VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=3
XN7    PHH   PHT   VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=3
XP7    PHH   PHT   VDD   VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=3
XN8    EN    PHH   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP8    EN    PHH   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

* Enable delay
XN9    END1  EN    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3
XP9    END1  EN    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3
XN10   END   END1  VSS   VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.3
XP10   END   END1  VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.3

* PU = NAND(CK, END)
XN11A  N11M  CK    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN11B  PU    END   N11M  VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP11A  PU    CK    VDD   VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP11B  PU    END   VDD   VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15

* PD = NOR(CK, EN)
XN12A  PD    CK    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
XN12B  PD    EN    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
XP12A1 P12M1 CK    VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP12B1 PD    EN    P12M1 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP12A2 P12M2 CK    VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP12B2 PD    EN    P12M2 VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
.ends
