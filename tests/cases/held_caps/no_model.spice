* sampler with a switch of a width that the kit has no model for
.subckt sampler VDD VSS CLK INP INN VCM OUTP OUTN TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
XCHP TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHN TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMBP OUTP VSS VCM VCM sky130_fd_pr__nfet_01v8 w=0.1 l=0.15
CP OUTP VSS 40f
CN OUTN VSS 40f
.ends
