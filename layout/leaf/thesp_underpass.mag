magic
# =====================================================================
#  thesp_underpass.mag : TopMetal1 underpass tile, 0.5 um
# =====================================================================
# Coordinates are in lambda (10 nm), so the tile spans 50 units.
tech ihp-sg13g2
timestamp 0
<< metal6 >>
rect 0 0 50 50
<< end >>
