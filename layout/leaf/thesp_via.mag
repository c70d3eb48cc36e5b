magic
# =====================================================================
#  thesp_via.mag : TopVia2 landing tile, 2.0 um
# =====================================================================
# Coordinates are in lambda (10 nm), so the tile spans 200 units.
# The via6 contact carries its own TopMetal1 and TopMetal2. The GDS
# writer cuts one 0.9 um TopVia2 from it, 0.55 um in from each edge,
# so tiles at a 2.0 um pitch keep their vias 1.1 um apart.
tech ihp-sg13g2
timestamp 0
<< via6 >>
rect 0 0 200 200
<< end >>
