* comparator_offset: input-referred offset of pfm_comparator (one sample)
*
* Bisection on the differential input vd = INP - INN: each step is one fresh
* decision (operating point in precharge, one CLK rising edge), so no step
* remembers the one before. OUTP = 1 means vd is above the offset.
* Common mode 0.65 V: the pixel's V_ref at its design point (architecture
* section 2.1, swing 1.15 V at 1.80 V), the low end of the V_ref range.
* Search range +-64 mV, 13 steps: 128 mV / 2^13 = 0.016 mV resolution.
* offset_mv: the vd at which the decision flips. A step whose outputs are not
* one full-swing winner (above 80 % and below 20 % of VDD), or a search that
* never leaves an end of its range, prints offset_mv = 1000: a failing figure,
* never a value inside the range.

.param vcm = 0.65
.param vd = 0
.param tr = 150p

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 1n {tr} {tr} {17.5n-tr} 35n)
VINP INP 0 {vcm+vd/2}
VINN INN 0 {vcm-vd/2}

xdut VDD VSS CLK INP INN OUTP OUTN pfm_comparator

* output loads as in the comparator bench: inv_1-sized inverters from VDDL
XLNP LDP OUTP VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
XLPP LDP OUTP VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XLNN LDN OUTN VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1
XLPN LDN OUTN VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1

.tran 50p 18n

.control
set num_threads=1
let lo = -64e-3
let hi = 64e-3
let n = 0
let bad = 0
while n < 13
  let mid = (lo + hi)/2
  alterparam vd = $&mid
  reset
  run
  * decision read 16.4 ns after the CLK rising edge, 1 ns before it falls
  meas tran vp find v(OUTP) at=17.5n
  meas tran vn find v(OUTN) at=17.5n
  meas tran vs find v(VDD) at=17.5n
  if vp > 0.8*vs and vn < 0.2*vs
    let hi = mid
  else
    if vn > 0.8*vs and vp < 0.2*vs
      let lo = mid
    else
      let bad = bad + 1
      let lo = mid
    end
  end
  destroy all
  let n = n + 1
end
let offset_mv = (lo + hi)/2*1e3
if bad > 0 or lo < -63.9e-3 or hi > 63.9e-3
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"
.endc
.end
