* =====================================================================
*  fold_empty.spice : bank without fingers
* =====================================================================

.subckt varactor OUT VTUNE VB VSS
XC1   OUT  G     cap_cmim w=70u l=70u
XR1   G    VB    VSS  rhigh w=0.5u l=7.5u b=0
.ends varactor
