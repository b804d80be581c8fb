* a netlist of another cell only
.subckt bootswitch VDD VSS CLK IN OUT
XM11 OUT CLK IN IN sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
.ends
