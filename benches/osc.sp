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
* 22 kohm against about 8 pF, so after a supply step their bias would
* settle with a time constant near 160 ns, far beyond any transient CI
* can afford, and the band would be read on an unsettled gate bias.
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
* 20 ns holds start-up (slowest at slow_hot and VTUNE 0 V, near 6 ns),
* the overshoot and the last 50 cycles at 4.4 GHz after both.
*
* With the 1 ps step, the frequency at VTUNE 0 V and 0.4 V moves by
* less than 0.3 MHz when the step is halved. At 1.2 V, where the swing
* is largest, it rises by about 2 MHz with every halving down to
* 0.125 ps and does not settle, with either form of the MOS model.
* A coarse step reads fmax low, which is the safe side for the band.

.options klu

.control
set num_threads=1
set wr_singlescale
set points = ( 0 0.4 1.2 )
echo $points > osc_points.txt

save outp outn vtune xdut.xcore.tail xdut.xcore.xvp.g xdut.xcore.xvn.g vdd#branch
foreach vtune_volts $points
  alter vtune dc = $vtune_volts
  tran 2p 20n 0 2p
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
