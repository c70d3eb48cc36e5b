Bias bench: operating point of the VCO core and the tail headroom
* =====================================================================
*  bias.sp : VCO operating point and tail headroom
* =====================================================================
* The tail copies share one node and one gate, so XMT1 stands for all
* sixteen. Its headroom is Vds less the model's saturation voltage.
* Instance names hold only on the schematic (signoff sim --schematic).

XDUT  vdd   0     ibias vtune outp outn vco

VDD   vdd   0     {vdd}
IBIAS vdd   ibias dc 50u
VTUNE vtune 0     dc 0

.control
set num_threads=1
op

let tail_v = v(xdut.xcore.tail)
let gate_v = v(ibias)
let vb_v = v(xdut.xcore.vb)
let vdsat_v = @n.xdut.xcore.xmt1.nsg13_lv_nmos[vdss]
let headroom_v = tail_v - vdsat_v
let tail_ma = 16 * @n.xdut.xcore.xmt1.nsg13_lv_nmos[ids] * 1e3
let supply_ma = -i(vdd) * 1e3

echo "tail_v = $&tail_v"
echo "gate_v = $&gate_v"
echo "vb_v = $&vb_v"
echo "vdsat_v = $&vdsat_v"
echo "headroom_v = $&headroom_v"
echo "tail_ma = $&tail_ma"
echo "supply_ma = $&supply_ma"
.endc

.end
