* =====================================================================
*  vco_coreless.spice : top cell without its core instance
* =====================================================================

.subckt vco VDD VSS IBIAS VTUNE OUTP OUTN
XLP   OUTP  VDD   VSS   tank_1n0
XLN   OUTN  VDD   VSS   tank_1n0
.ends vco
