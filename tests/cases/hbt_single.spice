* =====================================================================
*  hbt_single.spice : one npn13G2 of the pair left
* =====================================================================

.subckt vco VDD VSS IBIAS VTUNE OUTP OUTN
Rw2810 xcore_tail xcore_tail__emitter0xn172 2.22043
Xxcore_Q1 OUTP OUTN xcore_tail VSS npn13g2 nx=1
C0 OUTP VSS 1.5f
.ends vco
