* ============================================================================
* mirror_test.spice : 1:4 NMOS current mirror with long gates
* ============================================================================

* Two reference gates and eight output gates of 2 um by 2 um. The long
* gates keep the output conductance low, and 10 uA in the reference gives
* about 0.2 V of overdrive, well inside strong inversion.
.subckt mirror_test IN OUT VSS B
XM1 IN  IN VSS B sky130_fd_pr__nfet_01v8 W=2 L=2 m=2
XM2 OUT IN VSS B sky130_fd_pr__nfet_01v8 W=2 L=2 m=8
.ends
