* ============================================================================
* sampler.spice : differential bottom-plate track-and-hold with trim
* ============================================================================

* CLK high is track. TOPP and TOPN are the top plates; each bootstrapped
* switch holds its own GATE, CTOP and CBOTTOM. The VCM switches keep their
* body at VCM, the trim dummies theirs at VSS.
.subckt sampler VDD VSS CLK INP INN VCM OUTP OUTN
+ TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

* Clock buffer
XCN1    CLKB       CLK        VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XCP1    CLKB       CLK        VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XCN2    CK         CLKB       VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XCP2    CK         CLKB       VDD        VDD        sky130_fd_pr__pfet_01v8 W=1.68 L=0.15

* Track delay, by which the bottom-plate phase leads
XLN1    CKD1       CK         VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
XLP1    CKD1       CK         VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.35
XLN2    CKD        CKD1       VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
XLP2    CKD        CKD1       VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.35

* Hold delay, longer than the gate discharge inside each bootstrapped switch
XHN1    CKH1       CKD        VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=1
XHP1    CKH1       CKD        VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=1
XHN2    CKH2       CKH1       VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=1
XHP2    CKH2       CKH1       VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=1
XHN3    CKH3       CKH2       VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=1
XHP3    CKH3       CKH2       VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=1
XHN4    CKH        CKH3       VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=1
XHP4    CKH        CKH3       VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=1

* BOTTOMB = NAND(CK, CKD)
XBN1    BOTTOMB    CK         NANDBOTTOM VSS        sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XBN2    NANDBOTTOM CKD        VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XBP1    BOTTOMB    CK         VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XBP2    BOTTOMB    CKD        VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

* Bottom-plate phase, high in track, falls first
XBN3    BOTTOM     BOTTOMB    VSS        VSS        sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=2
XBP3    BOTTOM     BOTTOMB    VDD        VDD        sky130_fd_pr__pfet_01v8 W=2 L=0.15 m=2

* Track phase, to both bootstrapped switches
XGN1    TRACKB     CKD        VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XGP1    TRACKB     CKD        VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XGN2    TRACK      TRACKB     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XGP2    TRACK      TRACKB     VDD        VDD        sky130_fd_pr__pfet_01v8 W=1.68 L=0.15

* HOLDA = NOR(CK, CKH)
XAN1    HOLDA      CK         VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XAN2    HOLDA      CKH        VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XAP1    NORHOLD    CK         VDD        VDD        sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XAP2    HOLDA      CKH        NORHOLD    VDD        sky130_fd_pr__pfet_01v8 W=1.68 L=0.15

* Hold phase, high in hold once both main switches are off
XAN3    HOLDB      HOLDA      VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XAP3    HOLDB      HOLDA      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XAN4    HOLD       HOLDB      VSS        VSS        sky130_fd_pr__nfet_01v8 W=1 L=0.15
XAP4    HOLD       HOLDB      VDD        VDD        sky130_fd_pr__pfet_01v8 W=2 L=0.15

* ----------------------------------------------------------------------------
* Track path
* ----------------------------------------------------------------------------

XBOOTP  VDD        VSS        TRACK      INP        TOPP       bootswitch
XBOOTN  VDD        VSS        TRACK      INN        TOPN       bootswitch

* Hold capacitors, eight MiM units a side, top plate on the input side
XCHP    TOPP       OUTP       sky130_fd_pr__cap_mim_m3_1 W=8.35 L=8.35 m=8
XCHN    TOPN       OUTN       sky130_fd_pr__cap_mim_m3_1 W=8.35 L=8.35 m=8

* Gate drive of the switches to VCM, about VCM + VDD when on
XBOOSTB VDD        VSS        BOTTOM     VCM        BOTTOMG    vcmboost
XBOOSTR VDD        VSS        HOLD       VCM        HOLDG      vcmboost

* Bottom-plate switches
XMBP    OUTP       BOTTOMG    VCM        VCM        sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=12
XMBN    OUTN       BOTTOMG    VCM        VCM        sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=12

* Reset switches, top plates to VCM in hold
XMRP    TOPP       HOLDG      VCM        VCM        sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=2
XMRN    TOPN       HOLDG      VCM        VCM        sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 m=2

* ----------------------------------------------------------------------------
* Trim
* ----------------------------------------------------------------------------

* A set bit passes the bottom-plate phase to its dummy's gate through two
* gate delays, so the dummy's gate falls only once the bottom-plate switch
* is off. A cleared bit holds the gate at VSS.
XTP3N1  DUMMYBP3   TRACK      NANDP3     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP3N2  NANDP3     TRIMP3     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP3P1  DUMMYBP3   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP3P2  DUMMYBP3   TRIMP3     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP3N3  DUMMYP3    DUMMYBP3   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP3P3  DUMMYP3    DUMMYBP3   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

XTP2N1  DUMMYBP2   TRACK      NANDP2     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP2N2  NANDP2     TRIMP2     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP2P1  DUMMYBP2   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP2P2  DUMMYBP2   TRIMP2     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP2N3  DUMMYP2    DUMMYBP2   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP2P3  DUMMYP2    DUMMYBP2   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

XTP1N1  DUMMYBP1   TRACK      NANDP1     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP1N2  NANDP1     TRIMP1     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP1P1  DUMMYBP1   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP1P2  DUMMYBP1   TRIMP1     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP1N3  DUMMYP1    DUMMYBP1   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP1P3  DUMMYP1    DUMMYBP1   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

XTP0N1  DUMMYBP0   TRACK      NANDP0     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP0N2  NANDP0     TRIMP0     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP0P1  DUMMYBP0   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP0P2  DUMMYBP0   TRIMP0     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTP0N3  DUMMYP0    DUMMYBP0   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTP0P3  DUMMYP0    DUMMYBP0   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

XTN3N1  DUMMYBN3   TRACK      NANDN3     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN3N2  NANDN3     TRIMN3     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN3P1  DUMMYBN3   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN3P2  DUMMYBN3   TRIMN3     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN3N3  DUMMYN3    DUMMYBN3   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN3P3  DUMMYN3    DUMMYBN3   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

XTN2N1  DUMMYBN2   TRACK      NANDN2     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN2N2  NANDN2     TRIMN2     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN2P1  DUMMYBN2   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN2P2  DUMMYBN2   TRIMN2     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN2N3  DUMMYN2    DUMMYBN2   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN2P3  DUMMYN2    DUMMYBN2   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

XTN1N1  DUMMYBN1   TRACK      NANDN1     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN1N2  NANDN1     TRIMN1     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN1P1  DUMMYBN1   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN1P2  DUMMYBN1   TRIMN1     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN1N3  DUMMYN1    DUMMYBN1   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN1P3  DUMMYN1    DUMMYBN1   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

XTN0N1  DUMMYBN0   TRACK      NANDN0     VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN0N2  NANDN0     TRIMN0     VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN0P1  DUMMYBN0   TRACK      VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN0P2  DUMMYBN0   TRIMN0     VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XTN0N3  DUMMYN0    DUMMYBN0   VSS        VSS        sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XTN0P3  DUMMYN0    DUMMYBN0   VDD        VDD        sky130_fd_pr__pfet_01v8 W=0.84 L=0.15

* Dummies of 8, 4, 2 and 1 units on each held node
XDP3    OUTP       DUMMYP3    OUTP       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15 m=8
XDP2    OUTP       DUMMYP2    OUTP       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15 m=4
XDP1    OUTP       DUMMYP1    OUTP       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15 m=2
XDP0    OUTP       DUMMYP0    OUTP       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15
XDN3    OUTN       DUMMYN3    OUTN       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15 m=8
XDN2    OUTN       DUMMYN2    OUTN       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15 m=4
XDN1    OUTN       DUMMYN1    OUTN       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15 m=2
XDN0    OUTN       DUMMYN0    OUTN       VSS        sky130_fd_pr__nfet_01v8 W=0.86 L=0.15
.ends
