Step bench: VCO start-up from a supply step and the varactor bias settling
* =====================================================================
*  step.sp : VCO start-up from a supply step, VTUNE 0
* =====================================================================
* A study bench, not run by any row. The osc bench starts from the
* operating point; this one starts with every node at 0 V and steps
* the supply and the tail reference on at t = 0.
*
* At the step each varactor gate is kicked up with its tank node
* through the 70 um coupling MIM and then settles to VB through its
* 22 kohm bias resistor and the divider behind VB, which share the
* charge of both banks. The frequency is read in windows of 50 cycles
* along the run and its last window is compared with the osc bench at
* the same corner and VTUNE.
* Instance names hold only on the schematic (signoff sim --schematic).

XDUT  vdd   0     ibias vtune outp outn vco

* ---------------------------------------------------------------------
*  Supply step
* ---------------------------------------------------------------------

* 0 to full in 10 ps, supply and tail reference together
VDD   vdd   0     pwl(0 0 10p {vdd})
IBIAS vdd   ibias pwl(0 0 10p 50u)
VTUNE vtune 0     dc 0

* ---------------------------------------------------------------------
*  Start-up seed
* ---------------------------------------------------------------------

* The osc bench's seed of 30 aC, given 2 ns after the step, once the
* tail current has risen, so the step itself gets no credit for the
* start. The supply step is common mode and alone would not start a
* symmetric circuit.
ISEED outn  outp  pwl(0 0 2n 0 2.0005n 60u 2.001n 0)

.options klu

* ---------------------------------------------------------------------
*  Transient and figures
* ---------------------------------------------------------------------

* 2 us is about four settling time constants of the varactor gates
* (VCO datasheet, section 5.6). Start-up is the first time that
* V(OUTP) - V(OUTN) reaches 90 % of its peak in the last 10 ns,
* counted from the step, and the swing is twice that peak. Each
* frequency is 50 cycles over their time from the window's start. The
* gate voltage is the mean of XVP's gate over the same window.

.control
set num_threads=1
save outp outn xdut.xcore.xvp.g
tran 2p 2u 0 2p
let vd = v(outp) - v(outn)
meas tran peak_v max vd from=1990n to=2000n
let threshold = 0.9 * peak_v
meas tran startup_s when vd=$&threshold rise=1
let startup_ns = startup_s * 1e9
let swing_mvpp = 2e3 * peak_v
echo "startup_ns = $&startup_ns"
echo "swing_mvpp = $&swing_mvpp"

foreach start 20 50 100 200 400 700 1000 1500 1985
  let td_s = $start * 1e-9
  meas tran first when vd=0 td=$&td_s rise=1
  meas tran last when vd=0 td=$&td_s rise=51
  meas tran gate avg v(xdut.xcore.xvp.g) from=$&first to=$&last
  let f_ghz = 50 / (last - first) * 1e-9
  let gate_v = gate
  echo "f_ghz_$start = $&f_ghz"
  echo "gate_v_$start = $&gate_v"
end
.endc

.end
