* pfm_comparator test stub: an ideal clocked comparator (test fixture only)
*
* While CLK is low both outputs are low. td after the CLK rising edge (50 %
* to 50 %) the winner rises with CLK's own edge: OUTP when
* v(INP) - v(INN) > stub_vos, else OUTN. Nothing is drawn from VDD or CLK.
* Parameters, set by the test deck with .param:
*   stub_td1, stub_td2  decision delay before / after the time stub_tsw
*   stub_pol1, stub_pol2  1 as the real cell, -1 outputs swapped, 0 never rises
*   stub_vos  input offset (V)
.subckt pfm_comparator VDD VSS CLK INP INN OUTP OUTN
* a copy of CLK that loads it with nothing
ECK CKB VSS CLK VSS 1
* CLK delayed by each decision delay: ideal delay lines, matched
T1 CKB VSS CKD1 VSS Z0=1k TD={stub_td1}
R1 CKD1 VSS 1k
T2 CKB VSS CKD2 VSS Z0=1k TD={stub_td2}
R2 CKD2 VSS 1k
* the decision, +1 or -1, times the polarity of the time
BDEC DEC VSS V = ((v(INP) - v(INN) > {stub_vos}) ? 1 : -1)
+ * (time < {stub_tsw} ? {stub_pol1} : {stub_pol2})
* rising edge: the delayed CLK; falling edge: CLK itself
BEDGE EDGE VSS V = max(0, min(v(CLK, VSS), time < {stub_tsw} ? v(CKD1, VSS) : v(CKD2, VSS)))
BP OUTP VSS V = v(EDGE, VSS) * (v(DEC, VSS) > 0.5 ? 1 : 0)
BN OUTN VSS V = v(EDGE, VSS) * (v(DEC, VSS) < -0.5 ? 1 : 0)
.ends pfm_comparator
