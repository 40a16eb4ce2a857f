* unit_cost: model load time and the cost of one clock cycle, extracted pfm_comparator
*
* Design review R1: the unit costs that every later bench's run time is
* estimated from. Run from the project's root, through
*   make unit-cost          (python3 -m sagpixel.unitcost, one core, prints name = value)
* or by hand:
*   ngspice -b -D cycles=400 -D tclk_ns=35 benches/unit_cost.sp
* Variables (ngspice -D):
*   cycles   clock cycles to simulate; 0 (default) runs only an op: the load run
*   tclk_ns  clock period in ns (default 35, T_clk of architecture section 2.1)
*   tmax_ps  largest time step in ps (default tclk/20; tclk/4 saves 10 % of
*            the timepoints and no time; 2 ps, the step of a .tran 2p, is
*            about 130 times dearer a cycle, see docs/ci-time.md)
*   reltol   overrides the 1e-4 of signoff/pixel.toml [spice]
*
* Circuit: the extracted comparator (build/extracted/pfm_comparator.spice,
* from signoff extract; never committed), each output loaded by one
* inverter of kit devices sized as sky130_fd_sc_hd__inv_1, as in
* benches/comparator.sp. Inputs 10 mV apart around 0.8 V; the sign flips
* every four cycles in the middle of a precharge phase, so OUTP fires in
* cycles 0-3, 8-11, ... and OUTN in cycles 4-7, 12-15, ...
* The deck checks both: tlast_outp and tlast_outn are the (cycles/2)th rise
* of each output; a missing rise fails the measure.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/pfm_comparator.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.8
.param tclk=35n

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
* clock: first rising edge at 5 ns, 150 ps edges, 50 % duty
VCLK CLK 0 PULSE(0 {vdd} 5n 150p 150p {tclk/2-150p} {tclk})
* inputs: +10 mV for four cycles, then -10 mV, changing at mid-precharge
VINP INP 0 PULSE(0.805 0.795 {5n+3.75*tclk} 200p 200p {4*tclk-200p} {8*tclk})
VINN INN 0 PULSE(0.795 0.805 {5n+3.75*tclk} 200p 200p {4*tclk-200p} {8*tclk})

xdut VDD VSS CLK INP INN OUTP OUTN pfm_comparator

* output loads: one inv_1-sized inverter each, from VDDL
XLNP LDP OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
XLPP LDP OUTP VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XLNN LDN OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
XLPN LDN OUTN VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

.control
set num_threads=1
if $?tclk_ns = 0
  set tclk_ns = 35
end
if $?cycles = 0
  set cycles = 0
end
if $?tmax_ps = 0
  set tmax_ps = 0
end
if $?reltol
  option reltol=$reltol
end
* the sources take the clock period given on the command line
let tc = $tclk_ns * 1e-9
let wclk = tc/2 - 150e-12
let tsw = 5e-9 + 3.75*tc
let win = 4*tc - 200e-12
let pin = 8*tc
alter @vclk[pulse] = [ 0 1.8 5e-9 150e-12 150e-12 $&wclk $&tc ]
alter @vinp[pulse] = [ 0.805 0.795 $&tsw 200e-12 200e-12 $&win $&pin ]
alter @vinn[pulse] = [ 0.795 0.805 $&tsw 200e-12 200e-12 $&win $&pin ]
if $cycles = 0
  op
else
  let tstop = 5e-9 + $cycles * tc
  let tmax = tc/20
  if $tmax_ps > 0
    let tmax = $tmax_ps * 1e-12
  end
  tran $&tmax $&tstop 0 $&tmax
  let nrise = $cycles/2
  meas tran tlast_outp when v(outp)=0.9 rise=$&nrise
  meas tran tlast_outn when v(outn)=0.9 rise=$&nrise
end
* timepoints, iterations and times, read by sagpixel/unitcost.py
rusage all
.endc
.end
