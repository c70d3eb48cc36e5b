* =====================================================================
*  hbt_pair.spice : cross-coupled npn13G2 pair, composed-netlist form
* =====================================================================

.subckt vco VDD VSS IBIAS VTUNE OUTP OUTN
Xxcore_0 xcore_VSS__label2xt16 xcore_IBIAS__label1xt16 xcore_tail__emitter0xt11 xcore_VSS__label2xt15 sg13_lv_nmos w=7u l=0.5u
Rw2810 xcore_tail xcore_tail__emitter0xn172 2.22043
Xxcore_Q2 OUTN OUTP xcore_tail VSS npn13g2
+ nx=1
Xxcore_Q1 OUTP OUTN xcore_tail VSS npn13g2 nx=1
C0 OUTP VSS 1.5f
.ends vco
