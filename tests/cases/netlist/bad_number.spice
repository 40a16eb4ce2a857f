* W=abc is not a number.
.subckt bad_number A Y VSS

XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=abc L=0.15
.ends bad_number
