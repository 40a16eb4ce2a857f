* Device sizes for tests/test_prims.py: strips and a pair drawn and read back.
* W is the total width of a device; nf fingers are each W/nf wide.
.subckt prims VDD VSS D G S INP INN XN XP TAIL
* strips read back gate by gate
XN1 D G S VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=4
XP1 D G S VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
* sizes draw_mos refuses
XNARROW D G S VSS sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=2   $ 0.40 um fingers: difftap.2
XSHORT D G S VSS sky130_fd_pr__nfet_01v8 W=1 L=0.14 nf=1      $ below poly.1a
XOFFGRID D G S VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=3  $ 0.4333 um fingers: off the grid
* a pair of four units each (ABBAABBA), its end dummy, and a dummy of the wrong L
XA XN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8
XB XP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8
XD TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XDL TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.ends prims
