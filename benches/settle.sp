Settle bench: varactor gate bias settling with the tail off
* =====================================================================
*  settle.sp : gate bias time constant, oscillator off
* =====================================================================
* A study bench, not run by any row. With IBIAS at zero nothing
* oscillates. Both varactor gates are held at 0.7 VDD + 0.1 V, about
* 0.1 V above VB, during the operating point and then settle through
* their rhigh resistors and the divider behind VB. The time constant
* comes from three points 600 ns apart, which needs no final value:
* tau = 600 ns / ln((g400 - g1000) / (g1000 - g1600)).
* Instance names hold only on the schematic (signoff sim --schematic).

XDUT  vdd   0     ibias vtune outp outn vco

VDD   vdd   0     {vdd}
IBIAS vdd   ibias dc 0
VTUNE vtune 0     dc 0

.ic v(xdut.xcore.xvp.g)={0.7 * vdd + 0.1} v(xdut.xcore.xvn.g)={0.7 * vdd + 0.1}

.control
set num_threads=1
tran 1n 2u
meas tran gate_400 find v(xdut.xcore.xvp.g) at=400n
meas tran gate_1000 find v(xdut.xcore.xvp.g) at=1000n
meas tran gate_1600 find v(xdut.xcore.xvp.g) at=1600n
meas tran vb_2000 find v(xdut.xcore.vb) at=1999n
let tau_ns = 600 / ln((gate_400 - gate_1000) / (gate_1000 - gate_1600))
echo "tau_ns = $&tau_ns"
.endc

.end
