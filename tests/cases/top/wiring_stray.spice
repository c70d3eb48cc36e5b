* =====================================================================
*  wiring_stray.spice : wiring capacitor on tail, not a top port
* =====================================================================

C0 OUTP VSS 5.84245f $ **FLOATING
C1 tail VSS 1.20000f $ **FLOATING
C2 VDD VSS 11.71464f $ **FLOATING
