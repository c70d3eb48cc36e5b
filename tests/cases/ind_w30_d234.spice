* =====================================================================
*  ind_w30_d234.spice : family spiral cell, schematic
* =====================================================================
* Two turns, so the deck's d equals din.

.subckt ind_w30_d234 LA LB VSS
X1 LA LB VSS inductor2 w=30u s=2u d=234u nr_r=2
.ends ind_w30_d234
