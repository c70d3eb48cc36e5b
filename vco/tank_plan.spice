* =====================================================================
*  tank_plan.spice : planned VCO tank for the tank bench
* =====================================================================
* Not a signed-off block. It stands for the VCO with its tail off until
* the core is drawn, and holds the sized spirals, the chosen varactor
* banks with their gate bias, a fixed MIM across the tank, and ideal
* capacitors for the npn13G2 pair and the wiring, which are estimates.
* IBIAS only ends in a resistor, since nothing here is biased.

.subckt tank_plan VDD VSS IBIAS VTUNE OUTP OUTN

* spirals, centre tap on VDD
XLP   OUTP  VDD   VSS   tank_1n0
XLN   OUTN  VDD   VSS   tank_1n0

* varactor banks
XVP   OUTP  VTUNE VB    VSS   varactor
XVN   OUTN  VTUNE VB    VSS   varactor

* gate bias at three quarters of VDD
XRB1  VDD   VB    VSS   rhigh w=0.5u l=7.5u b=0
XRB2  VB    VSS   VSS   rhigh w=0.5u l=22.5u b=0
XCB   VB    VSS   cap_cmim w=20u l=20u

* fixed capacitance across the tank
XCF   OUTP  OUTN  cap_cmim w=10.3u l=10.3u

* npn13G2 pair and wiring, estimated per side
CEP   OUTP  VSS   55f
CEN   OUTN  VSS   55f
RIB   IBIAS VSS   1meg

.ends tank_plan
