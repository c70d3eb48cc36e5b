* =====================================================================
*  hbt_garbled.spice : npn13G2 call with base and emitter lost
* =====================================================================

.subckt vco VDD VSS IBIAS VTUNE OUTP OUTN
Xxcore_Q2 OUTN OUTP xcore_tail VSS npn13g2 nx=1
Xxcore_Q1 OUTP VSS npn13g2 nx=1
.ends vco
