Startup bench: VCO start-up from a supply step at three tuning points
* =====================================================================
*  startup.sp : VCO start-up from a supply step
* =====================================================================

* ---------------------------------------------------------------------
*  VCO and supplies
* ---------------------------------------------------------------------

XDUT  vdd   0     ibias vtune outp outn vco

* stepped = 1 takes the supply and the tail reference from 0 to full in
* 10 ps at t = 0, so the transient starts with every node at 0 V.
* stepped = 0 holds both at full from the operating point on.
.param stepped = 1
.param seed_at = 2n

VDD   vdd   0     pwl(0 {vdd * (1 - stepped)} 10p {vdd})
IBIAS vdd   ibias pwl(0 {50u * (1 - stepped)} 10p 50u)
VTUNE vtune 0     dc 0

* ---------------------------------------------------------------------
*  Start-up seed
* ---------------------------------------------------------------------

* The step run takes a thermal seed, 30 aC, about 60 uV across the
* tank. After the step it is given 2 ns late, once the tail current has
* risen, because the step is common mode and alone would not start a
* symmetric circuit, and those 2 ns count against the row. The settled
* run takes the osc bench's 60 fC seed at t = 0, which puts the tank
* near its amplitude at once.
.param seed_charge = 30a
ISEED outn  outp  pwl(0 0 {seed_at + 1p} 0 {seed_at + 6p} {seed_charge / 5p} {seed_at + 11p} 0)

* ---------------------------------------------------------------------
*  Transients
* ---------------------------------------------------------------------

* Each point runs twice. The settled run starts from the operating
* point with the supply on, as the osc bench does, and its final
* amplitude is the settled one. The step run starts from 0 V. Both
* append rows in the layout of the osc bench's osc.dat (time, VTUNE,
* V(OUTP) - V(OUTN), supply current, the oxide voltage of both banks
* and the Vce of both transistors) to settled.dat and startup.dat, for
* startup_post.tcl.
*
* After a step the varactor gates are kicked up through their coupling
* MIMs and settle back to VB with a time constant near 0.5 us (VCO
* datasheet, section 5.6). Until then the step run's amplitude stays
* below the settled one, by 2 % at VTUNE 0 and about 20 % at 0.4 V, so
* start-up is counted to 90 % of the settled run's amplitude and not of
* the step run's own. The 63 ns step run reads a start-up up to the
* row's 50 ns with the last 50 cycles at 4.1 GHz after it, and the
* 16 ns settled run is the osc bench's run.
*
* VTUNE 0.4 V runs first, because the gate kick costs most there. After
* each point the post script judges the points so far against the
* locked limits and answers in startup_stop.raw, and the run stops once
* the start-up is past its limit.
*
* Both runs take the osc bench's 4 ps step. alterparam needs a reset,
* and a reset drops an alter, so VTUNE is set after each reset.

.options klu

.control
set num_threads=1
set wr_singlescale
set points = ( 0.4 0 1.2 )
echo $points > settled_points.txt
echo $points > startup_points.txt

save outp outn vtune xdut.xcore.tail xdut.xcore.xvp.g xdut.xcore.xvn.g vdd#branch
foreach vtune_volts $points
  foreach stepped_run 0 1
    if $stepped_run = 0
      alterparam stepped = 0
      alterparam seed_at = 0
      alterparam seed_charge = 60f
      set stop_time = 16.001n
      set data = settled.dat
    else
      alterparam stepped = 1
      alterparam seed_at = 2n
      alterparam seed_charge = 30a
      set stop_time = 63n
      set data = startup.dat
    end
    reset
    alter vtune dc = $vtune_volts
    tran 4p $stop_time 0 4p
    let vd = v(outp) - v(outn)
    let supply = -i(vdd)
    let oxide_p = v(xdut.xcore.xvp.g) - v(vtune)
    let oxide_n = v(xdut.xcore.xvn.g) - v(vtune)
    let vce_p = v(outp) - v(xdut.xcore.tail)
    let vce_n = v(outn) - v(xdut.xcore.tail)
    let vtune_column = vd * 0 + $vtune_volts
    wrdata $data vtune_column vd supply oxide_p oxide_n vce_p vce_n
    destroy all
  end
  set appendwrite

  shell rm -f startup_stop.raw
  shell tclsh $ROOT/benches/startup_post.tcl next
  load startup_stop.raw
  if stop > 0
    break
  end
  destroy all
end
.endc

.end
