Osc bench: LC VCO swing, current and tuning range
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
*  Seed
* ---------------------------------------------------------------------

* The supply is on from t = 0 and each transient starts from the DC
* operating point. The varactor gates are AC coupled and biased through
* 22 kohm and the VB divider, so after a supply step their bias settles
* with a time constant near 0.5 us (step and settle benches, VCO
* datasheet, section 5.6), far beyond any transient CI can afford, and
* the band would be read on an unsettled gate bias.
*
* No row reads a start-up time from this bench (the startup bench has
* its own thermal seed), so the seed puts the tank near its amplitude
* at once: 60 fC moved from OUTN to OUTP over 10 ps, about 100 mV
* across the differential capacitance at VTUNE 0 and 160 mV at 1.2 V.
* That is under every settled amplitude, so a live point still grows
* and a loop gain under one shows as a decay (osc_post.tcl). An .ic on
* OUTP and OUTN cannot do this, because holding both nodes during the
* operating point takes the tail current off the spirals and releases
* it as a large step at t = 0.
.param seed_charge = 60f
ISEED outn  outp  pwl(0 0 5p {seed_charge / 5p} 10p 0)

* ---------------------------------------------------------------------
*  Transients
* ---------------------------------------------------------------------

* The tuning points are written to osc_points.txt for osc_post.tcl.
* Each point appends rows of time (s), VTUNE (V), V(OUTP) - V(OUTN),
* supply current (A), the gate-oxide voltage of both banks and the Vce
* of XQ1 and XQ2 (V) to osc.dat. appendwrite is set only after the
* first wrdata, so a rerun in the same folder starts osc.dat afresh.
*
* The ends of the tuning range run first, VTUNE 0 and then 1.2 V,
* because a fault most likely fails there. After each point the post
* script judges the rows so far against the locked limits and answers
* in osc_stop.raw. The run stops once a figure is past its limit, and
* a mismatch sample stops after the two ends, where the corners put
* the least swing and the largest current. The parameter listing tells
* a sample's models from a corner's.
*
* 16 ns at a 4 ps step holds the growth from the seed and the last
* 50 cycles after it down to 3.8 GHz, so a fault that pulls the band
* down is still read (VCO datasheet, section 8.5). The stop
* time lies off the 4 ps grid, because a run that ended exactly on it
* aborted on its last step at tt.

.options klu

.control
set num_threads=1
set wr_singlescale
set points = ( 0 1.2 0.4 )
echo $points > osc_points.txt
listing param > osc_listing.txt

save outp outn vtune xdut.xcore.tail xdut.xcore.xvp.g xdut.xcore.xvn.g vdd#branch
foreach vtune_volts $points
  alter vtune dc = $vtune_volts
  tran 4p 16.001n 0 4p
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

  shell rm -f osc_stop.raw
  shell tclsh $ROOT/benches/osc_post.tcl next
  load osc_stop.raw
  if stop > 0
    break
  end
  destroy all
end
.endc

.end
