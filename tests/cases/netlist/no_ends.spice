* The .subckt is never closed.

.subckt no_ends A Y VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
