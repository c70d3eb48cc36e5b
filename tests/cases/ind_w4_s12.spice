* =====================================================================
*  ind_w4_s12.spice : family spiral cell, schematic
* =====================================================================
* Two turns, so the deck's d equals din.

.subckt ind_w4_s12 LA LB VSS
X1 LA LB VSS inductor2 w=4u s=12u d=60u nr_r=2
.ends ind_w4_s12
