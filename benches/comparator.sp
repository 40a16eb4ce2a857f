* comparator: decision delay and energy a cycle of pfm_comparator
*
* Clock period 35 ns (T_clk, architecture section 2.1), 50 % duty, 150 ps edges.
* Four decisions at 10 mV overdrive, both signs, at two input common modes:
* 0.65 V and 1.0 V, the ends of the pixel's V_ref range (INN plays V_ref,
* INP plays PD near its trip point).
*   cycle 0: vcm 0.65 V, INP - INN = +10 mV  (OUTP must rise, OUTN stay low)
*   cycle 1: vcm 0.65 V, INP - INN = -10 mV  (OUTN must rise, OUTP stay low)
*   cycle 2: vcm 1.00 V, +10 mV
*   cycle 3: vcm 1.00 V, -10 mV
* delay_ns: worst of the four, CLK rising 50 % to the expected output's 50 %
* crossing; 1000 if an output is wrong or never rises.
* energy_fj: over the four whole cycles, the charge drawn from VDD times vdd,
* plus the net charge into CLK during each high phase times vdd (what a CMOS
* clock buffer fed from VDD would draw), divided by four.
* Load: each output drives one inverter of kit devices sized as the kit's
* sky130_fd_sc_hd__inv_1 (n 0.65/0.15, p 1.0/0.15), fed from its own supply
* VDDL so that its switching is not counted. No ideal load capacitors.

.param tclk = 35n
.param tr = 150p
.param t0 = 5n
.param od = 10m
.param vcm1 = 0.65
.param vcm2 = 1.0
* for .control: clock period, first rising edge, edge time
.csparam tclk = {tclk}
.csparam t0 = {t0}
.csparam tr = {tr}

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {t0} {tr} {tr} {tclk/2-tr} {tclk})

* inputs change in the middle of each precharge phase, 200 ps edges
.param ta = {t0+3*tclk/4}
VINP INP 0 PWL(0 {vcm1+od/2} {ta} {vcm1+od/2} {ta+200p} {vcm1-od/2}
+ {ta+tclk} {vcm1-od/2} {ta+tclk+200p} {vcm2+od/2}
+ {ta+2*tclk} {vcm2+od/2} {ta+2*tclk+200p} {vcm2-od/2})
VINN INN 0 PWL(0 {vcm1-od/2} {ta} {vcm1-od/2} {ta+200p} {vcm1+od/2}
+ {ta+tclk} {vcm1+od/2} {ta+tclk+200p} {vcm2-od/2}
+ {ta+2*tclk} {vcm2-od/2} {ta+2*tclk+200p} {vcm2+od/2})

xdut VDD VSS CLK INP INN OUTP OUTN pfm_comparator

* output loads: one inv_1-sized inverter each, from VDDL
XLNP LDP OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
XLPP LDP OUTP VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XLNN LDN OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
XLPN LDN OUTN VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

.tran 5p 145n

.control
set num_threads=1
run
meas tran vd find v(VDD) at=1n
let half = vd/2
let tc = tclk
* 50 % of each CLK rising edge
let te0 = t0 + tr/2
* expected output for each cycle: 1 = OUTP, 0 = OUTN
let sgn = vector(4)
let sgn[0] = 1
let sgn[1] = 0
let sgn[2] = 1
let sgn[3] = 0
let worst = 0
let k = 0
while k < 4
  let te = te0 + k*tc
  * the decision must come while CLK is high
  let win1 = te
  let win2 = te + tc/2 - tr
  meas tran mp max v(OUTP) from=$&win1 to=$&win2
  meas tran mn max v(OUTN) from=$&win1 to=$&win2
  if sgn[k] > 0
    let good = mp - half
    let bad = mn - half
  else
    let good = mn - half
    let bad = mp - half
  end
  if good > 0 and bad < 0
    if sgn[k] > 0
      meas tran tx when v(OUTP)=$&half rise=1 from=$&win1 to=$&win2
    else
      meas tran tx when v(OUTN)=$&half rise=1 from=$&win1 to=$&win2
    end
    let d = (tx - te)*1e9
  else
    let d = 1000
  end
  echo cycle $&k delay $&d ns
  if d > worst
    let worst = d
  end
  let k = k + 1
end
let delay_ns = worst
echo "delay_ns = $&delay_ns"

* energy over four whole cycles, from 2 ns before the first rising edge
* CLK: the net charge into CLK while its driver pulls up (rising edge to
* falling edge) comes from VDD in a CMOS buffer; while it pulls down it
* costs nothing.
let ts = t0 - 2e-9
let tf = ts + 4*tc
meas tran qdd integ i(VDD) from=$&ts to=$&tf
let qclk = 0
let k = 0
while k < 4
  let w1 = t0 + k*tc
  let w2 = w1 + tc/2
  meas tran qk integ i(VCLK) from=$&w1 to=$&w2
  let qclk = qclk - qk
  let k = k + 1
end
let evdd_fj = -vd*qdd/4*1e15
let eclk_fj = vd*qclk/4*1e15
let energy_fj = evdd_fj + eclk_fj
echo "evdd_fj = $&evdd_fj"
echo "eclk_fj = $&eclk_fj"
echo "energy_fj = $&energy_fj"
.endc
.end
