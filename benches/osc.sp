Osc bench: LC VCO start-up, swing and tuning range
* =====================================================================
*  osc.sp : VCO transients at three tuning points
* =====================================================================

* ---------------------------------------------------------------------
*  VCO and supplies
* ---------------------------------------------------------------------

XDUT  vdd   0     ibias vtune outp outn vco

* The tail reference is drawn from vdd, so the supply current holds it
VDD   vdd   0     {vdd}
IBIAS vdd   ibias dc 50u
VTUNE vtune 0     dc 0

* ---------------------------------------------------------------------
*  Start-up seed
* ---------------------------------------------------------------------

* The supply is on from t = 0 and each transient starts from the DC
* operating point. The varactor gates are AC coupled and biased through
* 22 kohm and the VB divider, so after a supply step their bias settles
* with a time constant near 0.5 us (step and settle benches, VCO
* datasheet, section 5.6), far beyond any transient CI can afford, and
* the band would be read on an unsettled gate bias.
*
* The seed is a charge of 30 aC moved from OUTN to OUTP in the first
* picosecond, about 60 uV across the tank's differential capacitance.
* It is zero at the operating point. An .ic on OUTP and OUTN cannot do
* this, because holding both nodes during the operating point takes the
* tail current off the spirals and releases it as a large step at t = 0.
ISEED outn  outp  pwl(0 0 0.5p 60u 1p 0)

* ---------------------------------------------------------------------
*  Transients
* ---------------------------------------------------------------------

* The tuning points are written to osc_points.txt for osc_post.tcl.
* Each point appends rows of time (s), VTUNE (V), V(OUTP) - V(OUTN),
* supply current (A), the gate-oxide voltage of both banks and the Vce
* of XQ1 and XQ2 (V) to osc.dat. appendwrite is set only after the
* first wrdata, so a rerun in the same folder starts osc.dat afresh.
*
* 22 ns at a 4 ps step holds start-up (slowest at slow_hot and VTUNE
* 0, 7.3 ns on the extracted VCO and 8.6 ns on the schematic), the
* overshoot and the last 50 cycles at 4.1 GHz after both. On the
* extracted VCO, 20 ns at 4 ps read fmin 3.3 to 9.7 MHz and fmax 4.5 to
* 15.1 MHz lower than 24 ns at 2 ps, most at fast_cold, and swing,
* current and start-up within 0.6 %, in about half the time (VCO
* datasheet, section 8.5). A low fmax is on the safe side of the band's
* upper edge, and 9.7 MHz is small against the 380 MHz of margin at the
* lower edge. At 1.2 V fmax does not settle even at 0.125 ps.

.options klu

.control
set num_threads=1
set wr_singlescale
set points = ( 0 0.4 1.2 )
echo $points > osc_points.txt

save outp outn vtune xdut.xcore.tail xdut.xcore.xvp.g xdut.xcore.xvn.g vdd#branch
foreach vtune_volts $points
  alter vtune dc = $vtune_volts
  tran 4p 22n 0 4p
  let vd = v(outp) - v(outn)
  let supply = -i(vdd)
  let oxide_p = v(xdut.xcore.xvp.g) - v(vtune)
  let oxide_n = v(xdut.xcore.xvn.g) - v(vtune)
  let vce_p = v(outp) - v(xdut.xcore.tail)
  let vce_n = v(outn) - v(xdut.xcore.tail)
  let vtune_column = vd * 0 + $vtune_volts
  wrdata osc.dat vtune_column vd supply oxide_p oxide_n vce_p vce_n
  set appendwrite
  destroy all
end
.endc

.end
