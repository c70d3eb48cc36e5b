Tank bench: differential impedance of the VCO tank over VTUNE
* =====================================================================
*  tank.sp : differential tank impedance over the tuning range
* =====================================================================
* The 1 A drive makes V(OUTP) - V(OUTN) equal to the differential
* impedance in ohm. Each VTUNE point writes rows of frequency (Hz),
* VTUNE (V) and |Z| (ohm) to tank.dat, which tank_post.tcl reads.

* ---------------------------------------------------------------------
*  Tank
* ---------------------------------------------------------------------

XDUT  vdd   0     ibias vtune outp outn vco

VDD   vdd   0     {vdd}
IBIAS vdd   ibias dc 0
VTUNE vtune 0     dc 0

* differential drive, OUTN into OUTP
IDRV  outn  outp  dc 0 ac 1

* ---------------------------------------------------------------------
*  Sweep
* ---------------------------------------------------------------------

* Linear interpolation between the 2.5 MHz steps gives the 3 dB
* bandwidth within 1e-4 of what a 1 MHz step gives.
* appendwrite is set only after the first wrdata, so a rerun in the same
* folder starts tank.dat afresh.

.control
set num_threads=1
set wr_singlescale

foreach vtune_volts 0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter vtune dc = $vtune_volts
  ac lin 2001 3g 8g
  let zdiff = mag(v(outp) - v(outn))
  let vtune_column = zdiff * 0 + $vtune_volts
  wrdata tank.dat vtune_column zdiff
  set appendwrite
  destroy
end
.endc

.end
