* pfm_comparator: clocked dynamic comparator (StrongARM latch) with output inverters.
* Hand-written schematic; sagpixel/cells/pfm_comparator.py reads every device size
* from this file by instance name. W is the total width of a device; nf is the
* number of gate fingers the layout draws (each finger W/nf wide).
*
* Operation: CLK=0 precharges XN, XP, LN, LP to VDD, so OUTP = OUTN = 0.
* CLK=1 turns on the tail; the input side with the higher gate voltage
* discharges its drain node first and the latch regenerates.
* INP > INN: XN and then LN fall, LP stays high: OUTP = 1, OUTN = 0.
* The NMOS input pair (XM1 on INP, XM2 on INN) is drawn ABBA with a dummy at
* each end (XMD1, XMD2: gate at VSS, drain and source on TAIL).
*
* Offset hand calculation (architecture section 2.1, kit mismatch coefficients
* vth0 3.356 mV um and voff 7 mV um per device, taken in quadrature as a
* conservative bound): sigma_dev = sqrt(3.356^2 + 7^2) / sqrt(W L)
*   = 7.76 mV um / sqrt(4 um x 0.35 um) = 6.56 mV;
* pair: sigma = sqrt(2) x 6.56 mV = 9.3 mV <= 11 mV (the budget).
*
* Sizing (benches/comparator.sp, comparator_offset.sp; figures in
* docs/characterisation/comparator.md): latch, precharge and inverter
* devices at the kit's minimum W 0.42 um and L 0.15 um, for energy a cycle;
* the pair at W 4 um (nf 4, 1 um fingers: the smallest the ABBA layout
* allows) and L 0.35 um (1.4 um2, 9.3 mV by the calculation above). At
* V_ref 0.65 V L 0.35 um decides sooner than 0.25 um: the kit's Vth rises
* at short L. The tail, 2 x 1 um: against 2 x 0.42 um it cuts the extracted
* delay at ss_hot from 5.22 to 4.39 ns for 5 fJ more a cycle, and the
* offset sigma grows from 6.2 to 7.0 mV (less gain before the latch).
*
.subckt pfm_comparator VDD VSS CLK INP INN OUTP OUTN
* tail: two devices, one each side of the pair, so the layout is its own
* mirror image (LN, LP and XN, XP see the same wiring)
XMTA TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XMTB TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
* input pair (common centroid ABBA) and its end dummies
XM1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=4
XM2 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 W=4 L=0.35 nf=4
XMD1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1
XMD2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 W=1 L=0.35 nf=1
* cross-coupled NMOS
XM3 LN LP XN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM4 LP LN XP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
* cross-coupled PMOS
XM5 LN LP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XM6 LP LN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
* precharge
XM7 LN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XM8 LP CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XM9 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XM10 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
* output inverters: OUTP = not LN, OUTN = not LP
XM11 OUTP LN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM12 OUTP LN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XM13 OUTN LP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM14 OUTN LP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
.ends pfm_comparator
