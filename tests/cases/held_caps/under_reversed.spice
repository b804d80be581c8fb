* held nodes 0.99 % apart, OUTN larger
.subckt sampler VDD VSS CLK INP INN VCM OUTP OUTN TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
XCHP TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHN TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CP OUTP VSS 49.7525f
CN OUTN VSS 50.2475f
.ends
