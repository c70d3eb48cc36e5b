* =====================================================================
*  fold_core_one_bank.spice : core with the XVN bank left out
* =====================================================================

.subckt vco_core VDD VSS IBIAS VTUNE OUTP OUTN
XQ1   OUTP  OUTN  TAIL  VSS   npn13G2 Nx=1
XQ2   OUTN  OUTP  TAIL  VSS   npn13G2 Nx=1
XVP   OUTP  VTUNE VB    VSS   varactor
XMT1  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
.ends vco_core
