* Continuation lines, upper-case keywords, $ comments, suffixes and a local subckt.
.SUBCKT inv_pair A Y VDD VSS
XN1 MID A VSS VSS
+ sky130_fd_pr__nfet_01v8   $ the model on its own line
+ W=500n L=0.15u
* a comment between a line and its continuation
+ nf=2 m=2
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w = 1 l = 0.15

XI2 MID Y VDD VSS inv
XB1 Y VSS VSS VDD VDD sky130_fd_sc_hd__buf_1
.ENDS inv_pair

.subckt inv A Y VDD VSS
XN A Y VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP A Y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends
.end
