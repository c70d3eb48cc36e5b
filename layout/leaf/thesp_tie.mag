magic
# =====================================================================
#  thesp_tie.mag : substrate tie for the spiral's VSS port, 2.0 um
# =====================================================================
# Coordinates are in lambda (10 nm), so the tile spans 200 units.
# The contact keeps 0.1 um of bare pSD Activ around it (Cnt.c 0.07,
# Cnt.g2 0.09 less the 0.03 um that pSD grows past Activ).
tech ihp-sg13g2
timestamp 0
<< psubdiff >>
rect 0 0 200 10
rect 0 190 200 200
rect 0 10 10 190
rect 190 10 200 190
<< psubdiffcont >>
rect 10 10 190 190
<< end >>
