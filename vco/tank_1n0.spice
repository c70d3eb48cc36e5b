* =====================================================================
*  tank_1n0.spice : 1 nH tank spiral cell, schematic
* =====================================================================
* The instance carries the sizes that the kit's LVS deck measures:
* w and s as drawn, d from the core's extent (dout - 2 s - 4 w) and
* nr_r as the count of TopMetal2 pieces. VSS is the substrate.

.subckt tank_1n0 LA LB VSS
X1 LA LB VSS inductor2 w=30u s=2u d=108.5u nr_r=2
.ends tank_1n0
