* sampler whose OUTN is no port
.subckt sampler VDD VSS CLK INP INN VCM OUTP TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
XCHP TOPP OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCHN TOPN OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
CP OUTP VSS 40f
CN OUTN VSS 40f
.ends
