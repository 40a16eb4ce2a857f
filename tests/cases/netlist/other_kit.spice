* XN2 is a device of another kit (a made-up name).
.subckt other_kit A Y VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN2 Y A VSS VSS nokit_fd_pr__nfet_01v8 W=1 L=0.15
.ends other_kit
