* XN1 has no model or nets: too few tokens.
.subckt garbled A Y VSS
XN0 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN1 Y
.ends garbled
