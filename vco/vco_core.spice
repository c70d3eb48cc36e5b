* =====================================================================
*  vco_core.spice : VCO core without its spirals, schematic
* =====================================================================
* OUTP and OUTN reach VDD through the two spirals of the top cell.
* The tail output is 16 copies of the reference device, so the mirror
* ratio is set by count and the copies match in layout.

.subckt vco_core VDD VSS IBIAS VTUNE OUTP OUTN

* cross-coupled pair
XQ1   OUTP  OUTN  TAIL  VSS   npn13G2 Nx=1
XQ2   OUTN  OUTP  TAIL  VSS   npn13G2 Nx=1

* varactor banks
XVP   OUTP  VTUNE VB    VSS   varactor
XVN   OUTN  VTUNE VB    VSS   varactor

* varactor gate bias at 0.7 VDD
XRB1  VDD   VB    VSS   rhigh w=0.5u l=7.5u b=0
XRB2  VB    VSS   VSS   rhigh w=0.5u l=17.5u b=0
XCB   VB    VSS   cap_cmim w=20u l=20u

* fixed tank capacitance
XCF   OUTP  OUTN  cap_cmim w=8.6u l=8.6u

* tail mirror, 1 to 16
XMR   IBIAS IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT1  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT2  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT3  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT4  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT5  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT6  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT7  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT8  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT9  TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT10 TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT11 TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT12 TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT13 TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT14 TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT15 TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1
XMT16 TAIL  IBIAS VSS   VSS   sg13_lv_nmos w=14u l=0.5u ng=2 m=1

.ends vco_core
