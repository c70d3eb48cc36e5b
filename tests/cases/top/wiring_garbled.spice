* =====================================================================
*  wiring_garbled.spice : wiring capacitor line with its value run in
* =====================================================================

C0 OUTP VSS 5.84245f $ **FLOATING
C1 OUTN VSS5.84245f $ **FLOATING
C2 VDD VSS 11.71464f $ **FLOATING
