* =====================================================================
*  vco.spice : 5 GHz LC VCO top cell, schematic
* =====================================================================

.subckt vco VDD VSS IBIAS VTUNE OUTP OUTN
XCORE VDD   VSS   IBIAS VTUNE OUTP  OUTN  vco_core
XLP   OUTP  VDD   VSS   tank_1n0
XLN   OUTN  VDD   VSS   tank_1n0
.ends vco
