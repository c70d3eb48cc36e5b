* =====================================================================
*  ind_w30_n3.spice : family spiral cell, schematic
* =====================================================================
* Three turns, so the deck's d is din + 2 w + 2 s.

.subckt ind_w30_n3 LA LB VSS
X1 LA LB VSS inductor2 w=30u s=2u d=104u nr_r=2
.ends ind_w30_n3
