* =====================================================================
*  fold_bank.spice : bank of four like fingers
* =====================================================================

.subckt varactor OUT VTUNE VB VSS
XC1   OUT  G     cap_cmim w=70u l=70u
XR1   G    VB    VSS  rhigh w=0.5u l=7.5u b=0
* sg13_lv_nmos fingers, 8 by 0.13 um
XM1   VTUNE G     VTUNE VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1
XM2   VTUNE G     VTUNE VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1
XM3   VTUNE G     VTUNE VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1
XM4   VTUNE G     VTUNE VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1 rfmode=1
.ends varactor
