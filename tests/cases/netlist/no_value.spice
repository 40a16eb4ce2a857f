* L= has no value.
.subckt no_value A Y VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=
.ends no_value
