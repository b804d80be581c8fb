* held nodes 1.01 % apart, OUTP larger
.subckt sampler VDD VSS CLK INP INN VCM OUTP OUTN TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
XCHP TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHN TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CP OUTP VSS 50.2525f
CN OUTN VSS 49.7475f
.ends
