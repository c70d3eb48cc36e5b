Loop bench: small-signal loop gain of the VCO at its operating point
* =====================================================================
*  loop.sp : small-signal loop gain over VTUNE
* =====================================================================
* The 1 A differential drive makes 1/(V(OUTP) - V(OUTN)) the tank's
* differential admittance. Its real part where the susceptance crosses
* zero is the tank conductance with the tail off and the net conductance
* with the tail on, and the loop gain is their ratio's distance from 1.

* ---------------------------------------------------------------------
*  VCO
* ---------------------------------------------------------------------

XDUT  vdd   0     ibias vtune outp outn vco

VDD   vdd   0     {vdd}
IBIAS vdd   ibias dc 50u
VTUNE vtune 0     dc 0

IDRV  outn  outp  dc 0 ac 1

* ---------------------------------------------------------------------
*  Sweep
* ---------------------------------------------------------------------

.control
set num_threads=1
let gain_least = 1e9

foreach vtune_volts 0 0.4 1.2
  alter vtune dc = $vtune_volts

  * tank alone
  alter ibias dc = 0
  ac lin 3001 3g 8g
  let y = 1 / (v(outp) - v(outn))
  let b = imag(y)
  let g = real(y)
  meas ac f_tank when b = 0 cross = 1
  meas ac g_tank find g at = f_tank
  set g_tank_value = "$&g_tank"
  set f_tank_value = "$&f_tank"
  destroy

  * tail on
  alter ibias dc = 50u
  ac lin 3001 3g 8g
  let y = 1 / (v(outp) - v(outn))
  let b = imag(y)
  let g = real(y)
  meas ac f_core when b = 0 cross = 1
  meas ac g_core find g at = f_core
  let gain = 1 - g_core / $g_tank_value
  let negative = $g_tank_value - g_core
  echo "loop over VTUNE $vtune_volts V: f $f_tank_value Hz tail off, $&f_core Hz tail on"
  echo "  g_tank $g_tank_value S, g_net $&g_core S, gm/2 seen $&negative S, loop gain $&gain"
  if gain < gain_least
    let gain_least = gain
  end
  destroy
end

echo "loop_gain = $&gain_least"
.endc

.end
