* bootswitch with extraction capacitors and resistors only
.subckt bootswitch VDD VSS CLK IN OUT
Cw0 GATE CTOP 1.2e-15
Cw1 CTOP CBOTTOM 3.1e-13
Cw2 OUT IN 2.5e-16
Rw0 GATE GATE__label5xt0 12.4
Rsubstrate untied_substrate 0 1m
.ends bootswitch
