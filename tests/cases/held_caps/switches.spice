* held nodes of 40 fF each and an open bottom-plate switch on each
.subckt sampler VDD VSS CLK INP INN VCM OUTP OUTN TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
XCHP TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHN TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMBP OUTP VSS VCM VCM sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
XMBN OUTN VSS VCM VCM sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=0.15
CP OUTP VSS 40f
CN OUTN VSS 40f
.ends
