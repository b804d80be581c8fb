* ============================================================================
* bootswitch.spice : constant-VGS bootstrapped NMOS sampling switch
* ============================================================================

* CLK high is track. GATE, CTOP and CBOTTOM are labelled in the layout.
* Every device whose body is not VSS or VDD sits in a p-well of its own in a
* deep n-well tied to VDD; the capacitor-to-gate PMOS has an n-well on CTOP.
.subckt bootswitch VDD VSS CLK IN OUT

* ----------------------------------------------------------------------------
* Phase chain
* ----------------------------------------------------------------------------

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

* HOLDD = NOR(CK, CKD). The CKD devices sit on the VDD side, so that their
* channels do not follow HOLDD down at the start of track and drag CKD
* below VSS. The middle node is shared, and XP5C ties it to VDD while CK
* is high; left floating there, it was lifted above VDD by the rising CKD.
XN5A   HOLDD CK    VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
XN5B   HOLDD CKD   VSS   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2
XP5C   P5M   CKB   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XP5B   P5M   CKD   VDD   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 m=2
XP5A   HOLDD CK    P5M   VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 m=2

* Hold phases. PHT falls slowly, so that PHH and N1 have risen and the
* cross-coupled pair holds N2 at VDD before PHT is down.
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

* ----------------------------------------------------------------------------
* Clock booster
* ----------------------------------------------------------------------------

* N1 and N2 swing between VDD and 2 VDD. The diode-connected devices
* precharge both nodes and CTOP from empty capacitors at power-up.
XC1    N1    PHH   sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2    N2    PHT   sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XM1    N1    N2    VDD   VDD sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=3
XM2    N2    N1    VDD   VDD sky130_fd_pr__nfet_01v8 W=1 L=0.15
XQ1    VDD   VDD   N1    VDD sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=8
XQ2    VDD   VDD   N2    VDD sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=8
XQ3    VDD   VDD   CTOP  VDD sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=16
XM3    CTOP  N1    VDD   VDD sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=3

* ----------------------------------------------------------------------------
* Bootstrap capacitor and its switches
* ----------------------------------------------------------------------------

XCB    CTOP  CBOTTOM sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1
XM12   CBOTTOM PU  VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=3
XM9    CBOTTOM GATE IN   CBOTTOM sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
XM6    X     EN    CBOTTOM CBOTTOM sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM4    X     EN    VDD   VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XM8    GATE  X     CTOP  CTOP sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 m=4

* ----------------------------------------------------------------------------
* Gate discharge and main switch
* ----------------------------------------------------------------------------

XM7    GATE  VDD   P     P   sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=4
XM10   P     PD    VSS   VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XM11   OUT   GATE  IN    IN  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=10
.ends
