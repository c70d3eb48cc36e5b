* =====================================================================
*  ind_w2_n8.spice : family spiral cell, schematic
* =====================================================================
* Eight turns, so the deck's d is din + 12 w + 12 s.

.subckt ind_w2_n8 LA LB VSS
X1 LA LB VSS inductor2 w=2u s=2u d=108u nr_r=2
.ends ind_w2_n8
