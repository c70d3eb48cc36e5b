magic
# =====================================================================
#  thesp_segment.mag : TopMetal2 segment tile, 0.5 um
# =====================================================================
# Coordinates are in lambda (10 nm), so the tile spans 50 units.
tech ihp-sg13g2
timestamp 0
<< metal7 >>
rect 0 0 50 50
<< end >>
