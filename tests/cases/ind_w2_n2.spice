* =====================================================================
*  ind_w2_n2.spice : family spiral cell, schematic
* =====================================================================
* Two turns, so the deck's d equals din.

.subckt ind_w2_n2 LA LB VSS
X1 LA LB VSS inductor2 w=2u s=2u d=60u nr_r=2
.ends ind_w2_n2
