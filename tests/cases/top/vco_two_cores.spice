* =====================================================================
*  vco_two_cores.spice : top cell with a second core instance
* =====================================================================

.subckt vco VDD VSS IBIAS VTUNE OUTP OUTN
XCORE  VDD   VSS   IBIAS VTUNE OUTP  OUTN  vco_core
XCORE2 VDD   VSS   IBIAS VTUNE OUTP  OUTN  vco_core
XLP    OUTP  VDD   VSS   tank_1n0
XLN    OUTN  VDD   VSS   tank_1n0
.ends vco
