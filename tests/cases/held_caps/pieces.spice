* held nodes in RC pieces, each 40 fF over three pieces and a continued line
.subckt sampler VDD VSS CLK INP INN VCM OUTP OUTN
+ TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
X0 TOPP__label1xt0 OUTP__label2xt0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 TOPN__label3xt0 OUTN__label4xt0 sky130_fd_pr__cap_mim_m3_1
+ l=10 w=10
Rw0 OUTP OUTP__label2xn1 12.5
Rw1 OUTP__label2xn1 OUTP__label2xt0 3.2
Rw2 TOPP TOPP__label1xt0 1.5
Rw3 OUTN OUTN__label4xn1 12.5
Rw4 OUTN__label4xn1 OUTN__label4xt0 3.2
Rw5 TOPN TOPN__label3xt0 1.5
Cw0 OUTP VSS 10f
Cw1 OUTP__label2xn1 VSS 1.5e-14
Cw2 OUTP__label2xt0 VDD 12f
Cw3 OUTP__label2xt0 OUTN__label4xt0 3f
Cw4 OUTP__label2xn1 OUTP__label2xt0 7f
Cw5 OUTN VSS 10f
Cw6 OUTN__label4xn1 VSS 1.5e-14
Cw7 OUTN__label4xt0 VDD 12f
.ends sampler
