* =====================================================================
*  vco_three_spirals.spice : top cell with a third spiral
* =====================================================================

.subckt vco VDD VSS IBIAS VTUNE OUTP OUTN
XCORE VDD   VSS   IBIAS VTUNE OUTP  OUTN  vco_core
XLP   OUTP  VDD   VSS   tank_1n0
XLN   OUTN  VDD   VSS   tank_1n0
XLQ   OUTP  OUTN  VSS   tank_1n0
.ends vco
