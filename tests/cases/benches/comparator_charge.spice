* pfm_comparator test stub: known charges from VDD and CLK (test fixture only)
*
* Each clock cycle CS is charged from VDD while CLK is high and emptied to
* VSS while CLK is low: VDD gives stub_cs * vdd a cycle. CK loads CLK: the
* clock driver gives stub_ck * vdd on each rising edge. Energy a cycle by
* hand: (stub_cs + stub_ck) * vdd^2. Both outputs stay low.
.subckt pfm_comparator VDD VSS CLK INP INN OUTP OUTN
CS X VSS {stub_cs}
* break-before-make switches: SUP on above 1.1 V of CLK, SDN below 0.7 V
SUP VDD X CLK VSS swup
SDN X VSS VSS CLK swdn
.model swup sw vt=0.9 vh=0.2 ron=1k roff=1e15
.model swdn sw vt=-0.9 vh=0.2 ron=1k roff=1e15
CK CLK VSS {stub_ck}
ROP OUTP VSS 1k
RON OUTN VSS 1k
.ends pfm_comparator
