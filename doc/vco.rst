=====================
LC VCO at 5 GHz
=====================

1 Design
========

The VCO is a cross-coupled npn13G2 pair whose collectors are fed from
VDD through two tank_1n0 spirals. The tank is tuned by inversion-mode
varactors built from the kit's RF MOS device, and the pair is biased by
an NMOS tail mirror from a 50 uA reference at IBIAS. It runs from 1.2 V
and covers 4.8 to 5.2 GHz at the three locked corners. In this release
the VCO is drawn whole, the core (section 7) and the top cell with the
two spirals and the tank wiring (section 8), and the specification's
rows are held on the composed extraction of section 8.2. Every binding
row holds there but the start-up from a supply step (section 8.4).

The extraction of the first drawing moved the band's low edge to
within 24 MHz of 4.8 GHz, and the bank was widened from 60 to 90
fingers and the fixed MIM cut from 112 fF to about 52 fF (section 7.4).
Sections 2, 3, 5 and 6 give the figures of the previous release's
schematic (60 fingers, 112 fF, the earlier plan's wiring of 246.3 pH
and a 20 ns osc record), on which the device choices were made.
Sections 7 and 8 give this release's circuit on its extraction and on
the schematic.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD
     - supply, 1.14 to 1.26 V
   * - VSS
     - ground and substrate
   * - IBIAS
     - 50 uA reference current into the tail mirror
   * - VTUNE
     - tuning voltage, 0 to 1.2 V
   * - OUTP, OUTN
     - tank nodes, unloaded in every figure of this datasheet
       (capacitance on them lowers fmax)

The cells are listed below. The split is the one that the layout
keeps, and neither the core nor the top cell holds an ideal element.
tools/vco_netlist.tcl writes the netlists of vco_core and varactor from
vco/sizes.txt, from which layout/vco_core.py also draws the core.

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlist
     - Contents
   * - vco
     - vco/vco.spice
     - the core and two tank_1n0 spirals, OUTP and OUTN to VDD
   * - vco_core
     - vco/vco_core.spice
     - npn13G2 pair, two varactor banks, varactor gate bias, fixed MIM,
       tail mirror
   * - varactor
     - vco/varactor.spice
     - one bank of 90 RF MOS fingers with its coupling MIM and bias
       resistor
   * - tank_1n0
     - vco/tank_1n0.spice
     - the spiral of doc/spiral.md section 6, modelled by the pi
       subcircuit that ``thesp pi`` writes

The core's devices and their sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Function
   * - XQ1, XQ2
     - npn13G2
     - Nx=1, one emitter stripe
     - cross-coupled pair
   * - XVP, XVN
     - varactor
     - 90 fingers of sg13_lv_nmos rfmode=1, 8 by 0.13 um
     - tuning, one bank per side
   * - XRB1, XRB2
     - rhigh
     - 0.5 by 7.5 um and 0.5 by 17.5 um
     - varactor gate bias VB at 0.7 VDD
   * - XCB
     - cap_cmim
     - 20 by 20 um
     - VB decoupling
   * - XCF
     - cap_cmim
     - 5.9 by 5.9 um (about 52 fF)
     - fixed tank capacitance across OUTP and OUTN
   * - XMR
     - sg13_lv_nmos
     - 14 by 0.5 um, 2 gate fingers
     - mirror reference
   * - XMT1 to XMT16
     - sg13_lv_nmos
     - 16 copies of XMR
     - tail, 0.8 mA

2 Tuning
========

Each side of the tank holds one varactor bank. The bank is 60 fingers
of the thin-oxide RF MOS device (sg13_lv_rf_nmos, that is sg13_lv_nmos
with rfmode=1), each 8 um wide and 0.13 um long and drawn and simulated
as one instance. Source and drain sit on VTUNE and the bulk on VSS. The
gates are AC coupled to the tank node through a 70 um square cap_cmim
(7.36 pF) and held at VB, 0.7 VDD, through an rhigh resistor of 0.5 by
7.5 um.

The figures of this section come from ``make study`` of this release,
which runs benches/varactor.sp, benches/tank.sp and benches/loop.sp on
the schematics with ``signoff sim`` at tt, slow_hot and fast_cold into
build/study. The tank and loop benches run on the cell vco with its
planned wiring.

2.1 Choice of device
--------------------

The candidates below are single fingers with the gate on a tank node at
VDD and source and drain on VTUNE, in both model forms. The table gives
the tt corner, with Q at 5 GHz over VTUNE from 0 to 1.2 V in 0.1 V
steps.

.. list-table::
   :header-rows: 1

   * - Device
     - Finger (um)
     - Cmax (fF)
     - Cmin (fF)
     - Q min, RF form
     - VTUNE of Q min (V)
     - Q min, plain form
   * - sg13_lv_nmos
     - 2 by 0.13
     - 4.91
     - 2.42
     - 52.3
     - 0.6
     - 159
   * - sg13_lv_nmos
     - 4 by 0.13
     - 8.85
     - 4.35
     - 44.0
     - 0.6
     - 159
   * - sg13_lv_nmos
     - 8 by 0.13
     - 16.72
     - 8.20
     - 26.9
     - 0.0
     - 159
   * - sg13_lv_nmos
     - 8 by 0.18
     - 22.07
     - 8.69
     - 21.4
     - 0.7
     - 168
   * - sg13_lv_nmos
     - 8 by 0.25
     - 29.52
     - 9.31
     - 14.4
     - 0.8
     - 174
   * - sg13_hv_nmos
     - 8 by 0.45
     - 23.99
     - 13.24
     - 11.7
     - 0.4
     - 24.6
   * - sg13_hv_nmos
     - 8 by 0.6
     - 29.02
     - 14.49
     - 6.5
     - 0.4
     - 22.0
   * - sg13_hv_nmos
     - 8 by 0.8
     - 35.49
     - 16.04
     - 4.0
     - 0.4
     - 18.4
   * - sg13_hv_svaricap, well on VSS
     - 9.74 by 0.8, Nx 1
     - 72.90
     - 59.86
     - 5.9
     - 1.2
     - (one form)

The plain form reads Q of 150 to 180 on every thin-oxide finger, while
the RF form reads 14 to 52, so only the RF form is used from here on.
The thick-oxide fingers stay below Q 12 at their shortest length of
0.45 um and are dropped. The S-Varicap with its well on VSS tunes by
only 1.21 to 1.23 across the corners, as design review finding 1
found with the well on VTUNE, and is kept in the bench for the record.
Its transient at slow_hot (125 C) runs through, because its well is not
reverse biased here.

At 0.13 um the RF form's loss is mostly gate resistance, so Q falls as
the finger widens (section 2.2) while the capacitance per finger
rises. Every finger is one instance in every simulation, and the osc
bench runs both banks at three corners, eight mismatch samples and
three tuning points in every sign-off run, so the finger count is held
to 60 per side. The 8 um finger is the narrowest that gives the bank
its capacitance range within that count, at Q 27 to 30. With 120
fingers in the VCO the spec item of the full sign-off run of this
release took 275 s.

2.2 Gate resistance
-------------------

The RF form holds the gate resistance of each finger. The kit's
subcircuit passes ngcon=2 (gate contacted at both ends) and the model
card gives RSHG = 3 ohm/sq, RGO = 40 ohm, RINT = 1.3025e-11 ohm m2 and,
by default, XGW = 0.1 um. The PSP expression
RG = RSHG (W/3/NGCON + XGW)/(NGCON L) + RINT/(W L) + NF RGO gives
16.5 + 12.5 + 40 = 69 ohm for one 8 by 0.13 um finger, and
1/(omega RG C) = 27.6 at 16.7 fF, which is the finger's own RF Q at
VTUNE 0 (26.9). The 60 fingers in parallel present 1.15 ohm.

The extraction of the drawn bank must therefore add only the metal and
via wiring from the coupling MIM to the gate contacts of the fingers.
It must not add the poly of the fingers, their contacts or a gate
resistor of its own, since RSHG, RINT and RGO already stand for them.
Because the subcircuit assumes ngcon=2, each finger must be contacted
at both ends of its gate, as the rfnmos PCell does with its gate ring.

tests/varactor.test (varactor-4.1) holds the RF form to a hand
calculation on a 2 by 1 um finger in strong inversion, where the
channel loss 12/(omega R C), with R from the finger's DC channel
resistance, and the gate resistance above add up to within 25 % of the
model's Q.

2.3 Gate-oxide voltage
----------------------

The varactor bench reads the peak voltage across the gate oxide from a
2 ns transient with a 0.25 V sine at 5 GHz on the tank node (1.0 Vpp
differential), at VTUNE 0 and 1.2 V. The figures are listed below
against each device's voltage class. The last row is the osc bench's
peak in oscillation (section 5.1), worst over its tuning points.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Class (V)
     - tt (V)
     - slow_hot (V)
     - fast_cold (V)
   * - thin oxide, gate on the tank
     - 1.2
     - 1.45
     - 1.39
     - 1.51
   * - thick oxide, gate on the tank
     - 3.3
     - 1.45
     - 1.39
     - 1.51
   * - bank, AC coupled, gates at 0.7 VDD
     - 1.2
     - 1.061
     - 1.023
     - 1.098
   * - S-Varicap, gate biased from VTUNE
     - 3.3
     - 1.442
     - 1.443
     - 1.441
   * - bank in the VCO, osc bench
     - 1.2
     - 1.034
     - 0.935
     - 1.146

A thin-oxide gate on the tank node would see VDD plus the swing, up to
1.51 V, so the bank's gates are AC coupled and biased at 0.7 VDD. The
oxide then sees VB less VTUNE at rest and the swing of one side on top.
The largest peak in oscillation is 1.146 V at fast_cold and VTUNE 0,
where the swing is largest (1240 mVpp), which leaves 4.5 % to the
1.2 V class. The transient at slow_hot with VTUNE at 1.2 V runs through
on every candidate and on the bank.

2.4 Band
--------

The band edges of the VCO are listed below. The tank columns are the
zero of the differential susceptance with the tail off (loop bench),
the osc columns the oscillation frequency of the full sign-off run of
this release (section 5.1).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank, VTUNE 0 (GHz)
     - osc fmin (GHz)
     - Tank, VTUNE 1.2 V (GHz)
     - osc fmax (GHz)
     - cover_mhz
   * - tt
     - 4.4412
     - 4.4931
     - 5.5340
     - 5.5937
     - 306.9
   * - slow_hot
     - 4.4632
     - 4.4946
     - 5.4868
     - 5.5464
     - 305.4
   * - fast_cold
     - 4.4212
     - 4.4812
     - 5.5737
     - 5.5877
     - 318.8

The oscillation runs 0.3 to 1.3 % above the tank's small-signal
resonance, because the large swing moves the varactors off their
small-signal capacitance and the off pair adds less than the switching
pair's mean. The low edge has 305 MHz of cover at every corner, the
high edge 346 MHz or more.

The spiral's inductance is uncertain by more than this margin
(Thesp architecture, section 6.2). Scaled by the square root of the side's
inductance, with the 123.2 pH of the earlier plan's wiring held, the
highest fmin rises from 4.4946 GHz to 4.602 GHz with the spiral at the
Greenhouse estimate (5.2 % below Mohan) and to 4.709 GHz with it 10 %
below Mohan, so the low edge holds in both. A lower L raises fmax, on
the safe side. The osc bench with L1 scaled whole, wiring included,
reads the highest fmin as 4.6131 and 4.7323 GHz, with 181.0 and
62.7 MHz of cover over the samples (section 5.5).

3 Bias and sizes
================

3.1 Tail mirror
---------------

The tail is 16 copies of the reference device XMR, so the mirror ratio
is set by count and the copies can be drawn as one matched array. Each
device is 14 um wide in two gate fingers at 0.5 um, long enough to hold
the output resistance and the matching of a mirror at 50 uA per copy.
The 0.8 mA tail is set by the swing that the worst tank needs. At
slow_hot and VTUNE 0 the tank's parallel resistance is 560 ohm (tank
bench), and the current-limited estimate (4/pi) I R gives 571 mVpp at 0.8 mA
against the 400 mVpp row.

The emitter node sits one Vbe below the bases, which rest at VDD. At
1.14 V and -40 C with the slow process, the crossing of least headroom
(Thesp architecture, section 6.3), Vbe of an npn13G2 at 0.4 mA rises to
about 0.9 V, so the tail sees about 0.24 V across it. The bias bench gives
the figures below for the operating point at VTUNE 0. The last row is
the slow_hot corner at -40 C (``signoff sim ... bias --corner slow_hot
--at temp=-40``), the crossing of least headroom.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - V(TAIL) (V)
     - Vdsat of a tail copy (V)
     - Headroom (V)
     - Tail current (mA)
     - VB (V)
   * - tt
     - 1.20
     - 0.3632
     - 0.1455
     - 0.2177
     - 0.8066
     - 0.8381
   * - slow_hot
     - 1.14
     - 0.3765
     - 0.1860
     - 0.1905
     - 0.8132
     - 0.7966
   * - fast_cold
     - 1.26
     - 0.3760
     - 0.1200
     - 0.2560
     - 0.8238
     - 0.8792
   * - ss, 1.14 V, -40 C
     - 1.14
     - 0.2441
     - 0.1175
     - 0.1266
     - 0.6901
     - 0.7966

The tail stays in saturation with 0.127 V to spare at the crossing,
where its Vds of 0.244 V against the reference's 0.429 V costs 14 % of
the tail current. The osc bench at this crossing holds every row, with
a least swing of 723.7 mVpp over the samples (section 5.5).

3.2 HBT pair
------------

Each side is one npn13G2 with Nx=1, the kit's smallest device. It
carries half the tail, 0.4 mA at rest and up to 0.8 mA when the pair
switches, a third of the model card's high-injection knee (ikf
2.25 mA at Nx=1). The card gives NF 1.018 and an emitter resistance of
7.13 ohm times 4/Nx, 28.5 ohm, which matters at this current. The gm
at 0.4 mA and 27 C is 15.2 mS, and degenerated by RE it is
gm/(1 + gm RE) = 10.6 mS. A larger device would add capacitance to a
tank whose high edge has 346 MHz of cover, and would lower the current
density without raising the degenerated gm by much.

The osc bench prints the peak Vce of the pair beside its figures. It
is 0.949 V at tt, 0.865 V at slow_hot and 1.022 V at fast_cold (section
5.1), with the bases DC coupled to the opposite collectors, so no
junction is driven far into forward bias.

3.3 Loop gain
-------------

The small-signal loop gain is (gm/2)/G, with gm the degenerated gm of
one device and G the tank's differential conductance at resonance. The
loop bench reads G with the tail off and the net conductance with it
on, whose difference is the pair's -gm/2. The table below sets
it beside the hand figure at VTUNE 0, where G is largest and the gain
least.

.. list-table::
   :header-rows: 1

   * - Corner
     - G, tail off (mS)
     - gm/2, loop bench (mS)
     - gm/2, hand (mS)
     - Loop gain, bench
     - Loop gain, hand
   * - tt
     - 1.398
     - 4.795
     - 5.300
     - 3.43
     - 3.79
   * - slow_hot
     - 1.786
     - 3.706
     - 4.37
     - 2.07
     - 2.45
   * - fast_cold
     - 1.123
     - 6.241
     - 6.40
     - 5.56
     - 5.70

The hand figure takes gm at half the bias bench's tail current, NF
1.018 and RE 28.5 ohm at every temperature. At slow_hot it is 15 % above
the bench, because the emitter and base resistances rise with
temperature and the pair's own input conductance loads the tank. The
least loop gain is 2.07 at slow_hot and VTUNE 0, and the pair starts
there in 6.1 ns (section 5.1). tests/vco.test (vco-1.5) holds the bench
to the hand figure at tt within 20 %.

3.4 Capacitance budget
----------------------

Each side's total capacitance at the tank's resonance is
1/(omega^2 L), with L = 1.1146 nH, the spiral's series inductance with
its half of the planned wiring. The table below splits it at each end
of the band and each corner into the bank (varactor bench, bank row at
VTUNE 0 and 1.2 V), twice the fixed MIM across the tank (the kit's
cmim area and fringe terms at the corner), the spiral's own shunt
branch at its port (C0 and Cox with the corner's substrate branch, at
f0) and the rest, which is the pair biased off, the bias network and
the tail. The last column is the capacitance that the osc bench's
frequency gives in oscillation.

.. list-table::
   :header-rows: 1

   * - Corner, VTUNE
     - Total (fF)
     - Bank (fF)
     - Fixed MIM (fF)
     - Spiral (fF)
     - Rest (fF)
     - In oscillation (fF)
   * - tt, 0
     - 1152.2
     - 851.0
     - 224.6
     - 62.2
     - 14.3
     - 1125.7
   * - tt, 1.2 V
     - 742.1
     - 444.3
     - 224.6
     - 60.7
     - 12.4
     - 726.3
   * - slow_hot, 0
     - 1140.8
     - 809.3
     - 246.8
     - 65.2
     - 19.5
     - 1125.0
   * - slow_hot, 1.2 V
     - 754.9
     - 429.4
     - 246.8
     - 62.9
     - 15.8
     - 738.7
   * - fast_cold, 0
     - 1162.6
     - 888.3
     - 202.4
     - 60.7
     - 11.2
     - 1131.7
   * - fast_cold, 1.2 V
     - 731.5
     - 459.3
     - 202.4
     - 59.6
     - 10.2
     - 727.9

At this L the low edge needs at least 986.4 fF per side at 4.8 GHz and
the high edge at most 840.4 fF at 5.2 GHz. In oscillation the largest
capacitance at the low end is 1125.0 fF at slow_hot, 14 % above the
need, and the smallest at the high end is 738.7 fF at slow_hot, which
leaves 101.7 fF per side for the drawn wiring, the extraction of the
core and the capacitance of the spirals' leads before fmax reaches
5.2 GHz. The fixed MIM was cut from the 161 fF of the tuning plan to
112 fF to make that room once the planned wiring's inductance was
added.

3.5 Gate resistance
-------------------

The varactor's gate resistance comes from two places, as section 2.2
sets out. The RF form of the device holds the poly, contacts and gate
of every finger (69 ohm per finger, 1.15 ohm for the bank), and every
bench simulates the bank finger by finger in that form, so the
schematic carries no resistor for it. The extraction of the drawn bank
adds the metal and vias from the coupling MIM to the gate contacts,
and nothing for the fingers themselves.

4 Floorplan and tank wiring
===========================

4.1 Floorplan
-------------

The two tank spirals are turned so that their lead edges face the
symmetry axis x = 0, and the core sits in the gap between them. Each
spiral cell is placed mirrored about its diagonal (KLayout M45 on the
right, R90 on the left), so that its IND region of 242.5 by 274.5 um
lies 274.5 um wide and 242.5 um tall, LA 20 um and LB 84 um above the
lower edge. The origin is the axis at the lower edge of the IND regions.
The blocks of the floorplan are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - x (um)
     - y (um)
   * - left spiral, IND region
     - -388.5 to -114
     - 0 to 242.5
   * - right spiral, IND region
     - 114 to 388.5
     - 0 to 242.5
   * - core (vco_core)
     - -84 to 84
     - 0 to 242
   * - varactor cells, coupling MIMs
     - -84 to -12 and 12 to 84
     - 0 to 72
   * - HBT pair
     - -11 to 11
     - 50 to 72
   * - fixed MIM
     - -4.3 to 4.3
     - 15.7 to 24.3
   * - tail mirror and gate bias
     - -79 to 79
     - 100 to 242
   * - output leads, TopMetal2, 20 um
     - 13 to 114 and its mirror
     - 10 to 30
   * - VDD link, TopMetal2, 20 um
     - -114 to 114
     - 74 to 94

The top cell's bounding box is 777 by 242.5 um, 188,423 um2, against
the area row's 250,000 um2 and the 200,000 um2 aimed at. The core keeps
30 um, the spiral's track width, from each IND region. The spirals
stand 228 um apart where the earlier plan put them 100 um apart below
a core strip. That strip would have been 588 by about 386 um (227,000
um2) with the two 70 um coupling MIMs in a row, and its VDD link
crossed both leads. Here the leads and the link run side by side, 64 um
apart, and nothing crosses, so the floorplan needs no bridge.

4.2 Tank wiring
---------------

The differential tank current runs from the right bank along the output
lead to the right spiral's LA, out of its LB, across the VDD link into
the left spiral's LB, and from its LA along the left lead to the left
bank. Inside the core it drops from each lead through the coupling
MIM's plates to its bank and crosses the axis on the Metal3 VTUNE strap
between the banks. The leads reach into the core to x = +-12.5 over
the coupling MIMs, and each bank's fingers span x = +-12 to +-44.05
under its VTUNE strip, so the path inside the core drops 25 um at the
fingers' centre (x = +-28.025) on each side and crosses 56.05 um. The
fixed MIM lies on the axis between the two lead ends.

layout/vco.py writes vco/wires.txt (state drawn) from the shapes of the
top cell as it draws them: the leads and the VDD link from their
TopMetal2 boxes to the IND edges, and the three segments inside the
core from the bank's VTUNE strip and the strap, taken as lines of the
leads' width. ``thesp pi`` sums their partial self and mutual
inductance by the Greenhouse method and adds half of the loop to each
spiral's series branch. The two leads lie on one line, and their
mutual term takes the strip's own geometric mean distance, e^-1.5 w
(tests/greenhouse.test greenhouse-4.5 holds it to the collinear
filament formula). The figures below are from the model that ``make``
writes (build/thesp/tank_1n0_pi.lib).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Loop
     - Per spiral
   * - Length
     - 506.0 um
     - 253.0 um
   * - Inductance
     - 206.9 pH
     - 103.5 pH
   * - Resistance at 5 GHz, tt
     - 0.7161 ohm
     - 0.3580 ohm
   * - Resistance at DC, tt
     - 0.2783 ohm
     - 0.1392 ohm

One drawn lead (lead_p, 85.975 um) has a self inductance within 0.5 %
of Grover's straight bar of 20 by 3 um (tests/wires.test wires-6.1).
The drawn loop is 16.0 % under the 246.3 pH of the first plan, which
ran 50 um leads down to a core below the spirals and a 268 um link
across them (wires-6.3). Here the leads and the link run in opposite
directions 64 um apart, and the VTUNE run 25 um from the leads, so
their mutual terms take inductance off a loop of about the same
length. The wiring adds 10.4 % to the spiral's 0.991 nH. Its whole
resistance at 5 GHz stays in the model as the rsh_tm2 expression, so
that it follows the corners (wires-6.4 holds it to the skin-depth hand
figure at each corner), and the top cell's wiring is extracted for
capacitance only (section 8.2). The 218 um of the loop that lie in the
core also have their resistance in the core's RC extraction, so that
part is counted twice. The model's share of it is 0.31 ohm of the loop
at tt, which lowers the tank Q a little and errs on the safe side.

4.3 Band on the new wiring
--------------------------

With the new wiring the side's inductance falls from 1.1146 to
1.0956 nH (1.7 %), so the band moves up by about 0.9 %. The osc bench on
the schematic (``signoff sim signoff/vco.toml osc --corner
tt,slow_hot,fast_cold --schematic``, build/study/wires2) read the
figures below, with the 60 fingers and 112 fF of that time and the
drops to the banks at x = +-23.5 (208.3 pH). Moving them to the
90-finger banks' centres changed the loop by 1.8 pH.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (GHz)
     - fmax (GHz)
     - cover_mhz
     - swing_mvpp
     - core_ma
   * - tt
     - 4.5301
     - 5.6459
     - 269.9
     - 855.4
     - 0.9810
   * - slow_hot
     - 4.5299
     - 5.5931
     - 270.1
     - 595.8
     - 0.9360
   * - fast_cold
     - 4.5193
     - 5.6425
     - 280.7
     - 1187.6
     - 1.0384

The low edge keeps 270 MHz of cover and the high edge 393 MHz or more.
The fixed MIM was kept at 112 fF before drawing, since the layout adds
capacitance and moves both edges down. The swing falls 4 to 5 % with
the longer loop's resistance. The tables of section 5 were made with
the wiring of the earlier plan (246.3 pH), as section 5.1 states.

5 Oscillation
=============

The osc bench (benches/osc.sp) starts each transient from the DC
operating point with the supply on, seeds it with 30 aC moved from OUTN
to OUTP in the first picosecond (about 60 uV across the tank, the
thermal amplitude), and runs 20 ns at a 2 ps step at VTUNE 0, 0.4 and
1.2 V. The bank's Q is lowest at VTUNE 0 at tt and slow_hot and at
0.4 V at fast_cold (varactor bench), so both lie among the points.
benches/osc_post.tcl measures every point and prints each figure as the
worst over the points. A point that is dead (under 50 mVpp), still
growing (envelope more than 2 % from its final value over the last 20
cycles) or outside 3 to 8 GHz turns every figure into a failing value
and prints no frequency. The figures of sections 5 to 7 were read with
that bench. The bench now seeds the tank at about 100 mV, runs 16 ns a
point in the order 0, 1.2 and 0.4 V and stops early once a figure is
past its limit (section 8.5).

5.1 Corners
-----------

The table below gives each point at the three corners, from the full
sign-off run of this release (build/signoff/vco/spec/osc). Every point
settled within 0.04 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE (V)
     - f (GHz)
     - Swing (mVpp)
     - Start-up (ns)
     - Supply (mA)
     - Vox peak (V)
     - Vce peak (V)
   * - tt
     - 0
     - 4.4931
     - 896.7
     - 4.334
     - 0.9311
     - 1.0338
     - 0.9047
   * - tt
     - 0.4
     - 5.0950
     - 1196.0
     - 3.331
     - 0.9537
     - 0.6810
     - 0.9110
   * - tt
     - 1.2
     - 5.5937
     - 1557.9
     - 2.840
     - 0.9836
     - 0.7612
     - 0.9494
   * - slow_hot
     - 0
     - 4.4946
     - 629.1
     - 6.147
     - 0.9068
     - 0.9353
     - 0.8330
   * - slow_hot
     - 0.4
     - 5.1812
     - 878.2
     - 3.989
     - 0.9241
     - 0.5825
     - 0.8437
   * - slow_hot
     - 1.2
     - 5.5464
     - 1083.7
     - 3.621
     - 0.9397
     - 0.6849
     - 0.8645
   * - fast_cold
     - 0
     - 4.4812
     - 1240.1
     - 3.763
     - 0.9914
     - 1.1462
     - 0.9476
   * - fast_cold
     - 0.4
     - 4.9661
     - 1558.9
     - 3.311
     - 1.0129
     - 0.7823
     - 0.9510
   * - fast_cold
     - 1.2
     - 5.5877
     - 1871.9
     - 2.215
     - 1.0392
     - 0.7880
     - 1.0218

The rows of the specification, each the worst over the points, are
listed below with their limits. The startup row comes from its own
bench.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - fast_cold
   * - band, cover_mhz
     - at least 0 MHz
     - 306.9
     - 305.4
     - 318.8
   * - core_current, core_ma
     - at most 3.0 mA
     - 0.9836
     - 0.9397
     - 1.0392
   * - swing, swing_mvpp
     - at least 400 mVpp
     - 896.7
     - 629.1
     - 1240.1
   * - startup, startup_ns (startup bench, section 5.7)
     - at most 50 ns
     - unmet at 0.4 V
     - unmet at 0.4 V
     - unmet at 0.4 V
   * - tank_q, q
     - at least 8
     - 12.64
     - 9.34
     - 14.59

signoff judges core_current and swing, whose rows carry mismatch
samples, on the eight tt samples alone (section 5.2). The rows
core_current_corners and swing_corners hold the same figures without
samples at every corner, from the same runs, so the slow_hot and
fast_cold figures above are judged too. The start-up figures of the
first table are the osc bench's, counted from the seed with the supply
on, and no row reads them.

The swing is least at VTUNE 0 at every corner, where the bank is
largest and its Q lowest, and the tank's parallel resistance is least.
The supply current is the tail, the 50 uA reference (IBIAS is drawn
from VDD in the bench) and the 16 uA of the VB divider. It rises with
VTUNE because the emitter node rides up with the swing and the tail
copies see more Vds.

5.2 Mismatch
------------

The rows core_current and swing hold over the eight locked mismatch
samples at tt. The table below gives each sample's worst over the
points, from the same run.

.. list-table::
   :header-rows: 1

   * - Sample
     - core_ma
     - swing_mvpp
     - cover_mhz
     - startup_ns
   * - 1
     - 0.9916
     - 905.7
     - 308.0
     - 4.465
   * - 2
     - 0.9933
     - 908.1
     - 306.8
     - 4.389
   * - 3
     - 0.9678
     - 880.9
     - 305.5
     - 4.671
   * - 4
     - 0.9706
     - 880.2
     - 314.2
     - 4.318
   * - 5
     - 0.9555
     - 867.5
     - 307.4
     - 4.479
   * - 6
     - 0.9850
     - 897.0
     - 310.8
     - 4.183
   * - 7
     - 0.9871
     - 903.3
     - 301.7
     - 4.445
   * - 8
     - 0.9960
     - 911.2
     - 305.7
     - 4.242

The spread of the mirror moves the current by 4 % and the swing by 5 %,
and the worst sample keeps 867.5 mVpp against the 400 mVpp row. The
samples also move the band's cover by up to 5 MHz.

5.3 Against hand calculations
-----------------------------

tests/vco.test runs the osc bench at tt and VTUNE 0 alone, with the
tank's admittance and the loop bench at the same point, and holds each
kind of figure to a hand calculation, as listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Simulated
     - Hand
     - Bound
   * - vco-1.1
     - frequency against the tank's resonance 1/(2 pi sqrt(L C))
     - 4.4931 GHz
     - 4.4412 GHz
     - 5 %
   * - vco-1.2
     - supply current against 17 IBIAS and the divider
     - 0.9311 mA
     - 0.8662 mA
     - 10 %
   * - vco-1.3
     - swing against (4/pi) I R, I the run's tail current (0.8649 mA),
       R the tank's 715.1 ohm
     - 896.7 mVpp
     - 787.5 mVpp
     - 30 %
   * - vco-1.4
     - start-up against growth at (gm/2 - G)/(dB/domega) to the
       limiting amplitude, then settling at G/(dB/domega)
     - 4.334 ns
     - 3.825 ns
     - 30 %
   * - vco-1.5
     - the pair's gm/2 against the degenerated gm at half the tail
     - 4.795 mS
     - 5.300 mS
     - 20 %

A factor of 2 in L or C moves the frequency by 41 %, and one in the
current, the resistance or the growth rate moves the other figures by
50 % or more, so each bound catches it. The swing reads 14 % above the
square-wave estimate, because the tail's capacitance lets current
pulses through at twice the frequency that raise the fundamental.

5.4 Time step
-------------

The bench steps at 2 ps. A run of the same bench at 1 ps
(``tran 1p 20n 0 1p``, ``signoff sim`` at the three corners) read fmin
0.8 to 0.9 MHz and fmax 1.6 to 14.3 MHz above the 2 ps run, as listed
below. Swing, current and start-up at the worst points moved by 0.2 %
or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin, 2 ps (GHz)
     - fmin, 1 ps (GHz)
     - fmax, 2 ps (GHz)
     - fmax, 1 ps (GHz)
   * - tt
     - 4.4931
     - 4.4940
     - 5.5937
     - 5.5969
   * - slow_hot
     - 4.4946
     - 4.4954
     - 5.5464
     - 5.5480
   * - fast_cold
     - 4.4812
     - 4.4821
     - 5.5877
     - 5.6020

The 2 ps step reads fmax low, on the safe side of the high edge's
346 MHz of cover, and fmin 0.9 MHz low against 305 MHz of cover at the
low edge.

5.5 Crossings
-------------

The runs of this section and the next were made with the commands of
``make study``, each on its own; the target has not run whole in one
go.

The osc bench also ran outside CI at four crossings of the locked
corners (Thesp architecture, section 8), with ``make study``: at ss,
1.14 V and -40 C (``--corner slow_hot --at temp=-40``, the least tail
headroom, section 3.1), at ff, 1.14 V and 125 C (``--corner fast_cold
--at temp=125 --at vdd=1.14``), and at the three corners with the
spiral's L at the Greenhouse estimate and 10 % below Mohan. For the
last two a copy of the pi model scales L1 by 0.948 and by 0.900
(``-D tank_pi=...``). L1 holds half of the tank wiring too, so the
copy lowers L by a little more than the spiral alone would, toward a
higher fmin. Every crossing ran with the eight mismatch samples at
each of its corners. The worst of each row over the corners and
samples of a crossing is listed below with the row's limit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - cover_mhz (at least 0)
     - core_ma (at most 3.0)
     - swing_mvpp (at least 400)
     - startup_ns (at most 50)
     - Vox peak (V)
     - Vce peak (V)
   * - ss, 1.14 V, -40 C
     - 332.6 (326.6)
     - 0.8625 (0.8774)
     - 754.2 (723.7)
     - 4.471 (4.879)
     - 0.9621
     - 0.9923
   * - ff, 1.14 V, 125 C
     - 257.8 (252.5)
     - 1.0387 (1.0483)
     - 989.6 (964.8)
     - 4.643 (4.968)
     - 1.0088
     - 0.8903
   * - L 5.2 % below Mohan
     - 186.9 (181.0)
     - 1.0383 (1.0529)
     - 591.8 (574.7)
     - 6.321 (7.166)
     - 1.1316
     - 1.0180
   * - L 10 % below Mohan
     - 67.7 (62.7)
     - 1.0373 (1.0519)
     - 556.8 (540.4)
     - 6.528 (7.460)
     - 1.1182
     - 1.0138

The first figure is the worst without mismatch, the one in brackets
the worst over the samples. Every row holds at every crossing, and
every point of every run settled and oscillated.

At ss, 1.14 V and -40 C the tail carries less current (0.8625 mA of
supply against 0.9397 mA at slow_hot), but the cold tank has more Q,
so the swing is larger than at slow_hot. At ff, 1.14 V and 125 C the
low edge has the least cover of the supply crossings, 257.8 MHz, with
fmin at 4.5422 GHz (build/study/cross_ff).

With L 10 % low the low edge keeps 62.7 MHz, against the 305 MHz of
the modelled L. The fmin of these runs and the modelled fmin scaled by
the square root of the L ratio are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin, L 0.948 (GHz)
     - scaled (GHz)
     - fmin, L 0.900 (GHz)
     - scaled (GHz)
   * - tt
     - 4.6128
     - 4.6147
     - 4.7323
     - 4.7361
   * - slow_hot
     - 4.6131
     - 4.6162
     - 4.7313
     - 4.7377
   * - fast_cold
     - 4.6016
     - 4.6024
     - 4.7218
     - 4.7236

Each simulated fmin lies within 0.14 % of the scaled one; a factor of
2 in L would move it by 41 %. The tank bench in the same runs reads
tank Q at slow_hot of 9.16 with L 5.2 % low and 8.68 with L 10 % low
(8.5 % above the specification's 8), since the spiral's resistance
stays while its L falls. The crossings of passives against
transistors (slow spiral and capacitors with fast transistors, and the
reverse) have not been run: they need corners that mix the kit's
model sections, which the locked corners do not hold (section 10).

5.6 Supply step
---------------

The osc bench starts from the operating point with the supply on. The
step bench (benches/step.sp, ``make study``, build/study/step) starts
with every node at 0 V, takes VDD and the 50 uA reference from zero to
full in 10 ps at t = 0, gives the same 30 aC seed 2 ns later, and runs
2 us at the 2 ps step with VTUNE at 0. The step lifts each varactor
gate with its tank node through the coupling MIM, and the gates then
settle to VB through their rhigh resistors and the divider behind VB.
By hand that is a time constant of

    (R1/2 + RB1 || RB2) (2 (C1 + Cbank)) = (11.25 + 15.75) kohm x
    2 (7.36 + 1.0) pF = 451 ns,

with R1 and RB1 of 22.5 kohm and RB2 of 52.5 kohm from the divider's
16 uA (section 3.1), C1 the coupling MIM and Cbank the 60 fingers at
VTUNE 0 (section 2.2). The figures of the three runs are listed below;
start-up counts from the step, and the supply reaches 90 % at 9 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
   * - Start-up from the step (ns)
     - 7.705
     - 10.444
     - 6.790
   * - Swing at 2 us (mVpp)
     - 895.9
     - 628.1
     - 1239.5
   * - Swing, osc bench (mVpp)
     - 896.7
     - 629.1
     - 1240.1
   * - Gate voltage at 20 ns (V)
     - 1.0541
     - 1.0155
     - 1.0849
   * - Gate voltage at 2 us (V)
     - 0.8438
     - 0.8041
     - 0.8816
   * - VB at the operating point (V)
     - 0.8381
     - 0.7966
     - 0.8792
   * - f at 20 ns (GHz)
     - 4.4438
     - 4.4320
     - 4.4458
   * - f at 400 ns (GHz)
     - 4.4651
     - 4.4571
     - 4.4645
   * - f at 1 us (GHz)
     - 4.4831
     - 4.4799
     - 4.4767
   * - f at 2 us (GHz)
     - 4.4912
     - 4.4912
     - 4.4803
   * - f, osc bench (GHz)
     - 4.4931
     - 4.4946
     - 4.4812

Each f is read over 50 cycles from the named time, each gate voltage
is the mean of XVP's gate over the same cycles. At VTUNE 0 the VCO
starts from the step at every corner, at most 10.4 ns after it
against the startup row's 50 ns, and its swing at 2 us lies within
0.2 % of the osc bench's. At VTUNE 0.4 V it does not (section 5.7). At tt the gate's excess over VB falls from 102.9 mV at
400 ns to 32.1 mV at 1 us, a time constant of 515 ns, and 5.7 mV is
left at 2 us. The frequency rises by 306 MHz per volt of that excess
(1 us to 2 us), so the 1.9 MHz by which the step bench reads below the
osc bench at 2 us is the gate's remaining 5.7 mV (1.7 MHz).

The settle bench (benches/settle.sp, ``make study``) holds the same
network with the tail off: both gates start 0.1 V above VB and the time
constant comes from three points 600 ns apart. It reads 496.9 ns at
tt, 533.2 ns at slow_hot and 399.3 ns at fast_cold. The hand figure is
9 % below the tail-off network at tt and 12 % below the oscillating
one; what it leaves out was not separated. A factor of 2 in R or C
would show as 100 %.

After a power-up the band at VTUNE 0 thus sits up to 63 MHz low for
the first tens of nanoseconds (slow_hot) and comes within 3.4 MHz of
its settled place only after about 2 us. At VTUNE 0.4 V it sits 369
to 512 MHz low at 62 ns (section 5.7). A PLL locking from power-up
must allow for that. Smaller bias resistors would shorten it at the
cost of tank Q.

5.7 Start-up from a supply step
-------------------------------

The startup row is read from a supply step by the startup bench
(benches/startup.sp, measured by benches/startup_post.tcl). Each
tuning point (VTUNE 0, 0.4 and 1.2 V) runs twice. The settled run is
the osc bench's transient, 20 ns from the operating point with the
supply on, and its final amplitude is the settled one. The step run
starts with every node at 0 V, takes VDD and the 50 uA reference from
zero to full in 10 ps at t = 0, gives the 30 aC seed 2 ns later and
runs 62 ns at the 2 ps step. Start-up counts from t = 0 to the time
after which the step run's envelope stays at or above 90 % of the
settled amplitude. Both runs follow the osc bench's validity rules
(section 5), and a step run that ends under 90 % of the settled
amplitude makes the point invalid, which prints the failing value.
The 62 ns leave room for a start-up up to the row's 50 ns with the
last 50 cycles at 4.4 GHz after it.

The level is not taken from the step run's own end, because the
varactor gates are still settling there (section 5.6). The amplitude
of the tt step run at VTUNE 0 against the 2 us run of the step bench
(895.9 mVpp) is listed below, from a 60 ns step run cut at each time
and measured by the osc bench's rules.

.. list-table::
   :header-rows: 1

   * - Record (ns)
     - Swing at its end (mVpp)
     - Below the 2 us run
   * - 20
     - 875.4
     - 2.3 %
   * - 30
     - 875.8
     - 2.2 %
   * - 40
     - 876.1
     - 2.2 %
   * - 60
     - 876.6
     - 2.2 %

With the 515 ns time constant of section 5.6 the step run would come
within 1 % of the 2 us run only after about 400 ns, far beyond a
transient that CI can afford. The settled run's amplitude is taken as
the settled one instead. It is compared below with 2 us step runs at
tt at each tuning point, made outside CI with the step bench's
transient and VTUNE set in a copy of the deck. The 2 us start-up is
the first time that V(OUTP) - V(OUTN) reaches 90 % of its peak in the
last 10 ns.

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - Settled run (mVpp)
     - 2 us run (mVpp)
     - Start-up, bench (ns)
     - Start-up, 2 us run (ns)
   * - 0
     - 896.7
     - 895.9
     - 7.656
     - 7.705
   * - 0.4
     - 1195.9
     - 1188.2
     - over 62
     - 408.1
   * - 1.2
     - 1557.9
     - 1557.9
     - 5.971
     - 6.016

The settled amplitude lies within 0.7 % of the 2 us run at every
point. At 0.4 V the 2 us run is still rising at its end (1179.8 mVpp
at 1.5 us), so the gap there is the unsettled gate. The start-ups at
0 and 1.2 V agree within 0.05 ns, under the 0.11 ns between half-cycle
peaks of the envelope.

The points of the three corners, from ``signoff sim signoff/vco.toml
startup --corner tt,slow_hot,fast_cold --schematic``, are listed below.
The step swing is the step run's at 62 ns, f its frequency over the
last 50 cycles, and the Vox peak the largest gate-oxide voltage of the
step run.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE (V)
     - Settled swing (mVpp)
     - Step swing (mVpp)
     - Ratio
     - f, step (GHz)
     - f, settled (GHz)
     - Start-up (ns)
     - Vox peak (V)
   * - tt
     - 0
     - 896.7
     - 876.7
     - 97.8 %
     - 4.4458
     - 4.4931
     - 7.656
     - 1.8093
   * - tt
     - 0.4
     - 1195.9
     - 961.6
     - 80.4 %
     - 4.6358
     - 5.0950
     - over 62
     - 1.3757
   * - tt
     - 1.2
     - 1557.9
     - 1541.4
     - 98.9 %
     - 5.5530
     - 5.5937
     - 5.971
     - 1.1326
   * - slow_hot
     - 0
     - 629.0
     - 611.0
     - 97.1 %
     - 4.4344
     - 4.4946
     - 10.287
     - 1.7138
   * - slow_hot
     - 0.4
     - 878.3
     - 685.0
     - 78.0 %
     - 4.6689
     - 5.1812
     - over 62
     - 1.2882
   * - slow_hot
     - 1.2
     - 1083.7
     - 1069.6
     - 98.7 %
     - 5.5132
     - 5.5464
     - 7.120
     - 1.1353
   * - fast_cold
     - 0
     - 1240.1
     - 1219.9
     - 98.4 %
     - 4.4477
     - 4.4812
     - 6.790
     - 1.8954
   * - fast_cold
     - 0.4
     - 1558.9
     - 1313.5
     - 84.3 %
     - 4.5971
     - 4.9661
     - over 62
     - 1.4532
   * - fast_cold
     - 1.2
     - 1871.7
     - 1863.2
     - 99.5 %
     - 5.5415
     - 5.5877
     - 5.087
     - 1.1300

At VTUNE 0 and 1.2 V the VCO reaches 90 % of its settled swing within
10.3 ns of the step. At VTUNE 0.4 V it does not within the record at
any corner, so the startup row is unmet on the schematic and stays in
signoff/pending. The supply step lifts each varactor gate with its
tank node through the coupling MIM, to about 1.05 V at tt against the
0.84 V of VB, and the gate then settles with the 0.5 us time constant
of section 5.6. At VTUNE 0 and 1.2 V the bank sits near the ends of
its tuning curve, where the extra gate voltage changes little. At
0.4 V it sits on the steep part, so the bank is larger and lossier
than when settled, the VCO runs 369 to 512 MHz low and its swing
stays at 78 to 84 % of the settled value at 62 ns. The 2 us step
runs at 0.4 V reach 90 % of their swing at 2 us after 408.1 ns at tt,
498.6 ns at slow_hot and 238.7 ns at fast_cold, 5 to 10 times the
row's 50 ns.

The same kick sets the gate-oxide voltage after the step. At VTUNE 0
the gate rides 0.2 V above VB with the full swing on top, and the
peak reaches 1.71 to 1.90 V, over the 1.2 V class of the thin oxide,
until the gates have settled. The osc bench, which starts with the
gates at VB, reads 1.146 V at most (section 5.1). A shorter settling
of the gate bias after power-up would serve both figures. Smaller bias
resistors cost tank Q (section 5.6), so the likely remedy is a switch
that ties the gates to a stiff copy of VB for the first tens of
nanoseconds after the supply rises. No such circuit is drawn in this
release.

6 Tank Q
========

The tank bench drives the vco cell with IBIAS at zero by a differential
current and reads Q as f0 over the 3 dB bandwidth of the differential
impedance, at the VTUNE whose f0 lies nearest 5 GHz (0.1 V steps). The
table below gives that point and the lowest Q over the tuning range,
from ``make study`` of this release, beside the hand calculation
1/Q = 1/Q_L + 1/Q_C at the row's point. Q_L is the spiral's Q with its
half of the wiring (Y11 of the pi model with LB grounded, at f0 and the
corner's parameters), and 1/Q_C is the bank's C omega^2 L with
L = 1.1146 nH over the bank's Q at the same VTUNE (varactor bench).

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE (V)
     - f0 (GHz)
     - Q, tank bench
     - Q_L
     - Bank C (fF), Q
     - Q, hand
     - Bench over hand
     - Lowest Q (VTUNE)
   * - tt
     - 0.4
     - 5.1298
     - 12.64
     - 15.67
     - 569.4, 34.4
     - 12.05
     - 1.050
     - 11.43 (0)
   * - slow_hot
     - 0.3
     - 4.8607
     - 9.34
     - 10.79
     - 639.9, 31.8
     - 8.80
     - 1.061
     - 8.87 (0)
   * - fast_cold
     - 0.4
     - 4.8102
     - 14.59
     - 21.76
     - 713.3, 27.7
     - 13.85
     - 1.053
     - 14.33 (0)

The bench and the hand calculation agree within 6.1 %. The tank_q row
reads 9.34 at slow_hot, 17 % above the specification's 8, and the
lowest Q over the range is 8.87 at slow_hot and VTUNE 0, 11 % above it.
The wiring costs Q through its 0.296 ohm per side at 5 GHz, against the
spiral's 1.34 ohm.

Both margins are above 10 %, but they are thin against the spiral's
own uncertainty (Thesp architecture, section 6.2). A larger footprint does not
raise them. ``thesp size`` at 300 and at 350 um returns the same spiral
as at 250 um, whose track already sits at the widest of the grid
(30 um). The lever is the bank. At 0.13 um its loss is mostly
gate resistance, so fingers of 4 um in place of 8 um raise the finger's
Q from 28.3 to 47.3 at slow_hot (varactor bench). With the bank's Q
raised by that ratio, the hand calculation above takes Q at the
slow_hot row point from 8.80 to 9.50, at twice the finger
count and so about twice the transient's run time. The second lever is
the wiring, whose 0.296 ohm per side is 22 % of the spiral's 1.34 ohm.

7 Core layout and extraction
============================

7.1 Layout
----------

The core cell vco_core is drawn by layout/vco_core.py in KLayout's
batch mode from vco/sizes.txt, the file from which tools/vco_netlist.tcl
writes vco/varactor.spice and vco/vco_core.spice, so one edit of a size
or a count moves the netlist and the layout alike (tests/varactor.test
varactor-5.8, tests/core.test core-1.1 to 1.3). The kit's PCells
(rfnmos, nmos, cmim, rhigh) and its npn13G2 cell from sg13g2_pr.gds are
placed and wired by the project's scripts. The kit's PCell library
writes each preprocessed module to a fixed name in the temp folder and
removes it after loading, so two layout runs at once (two faults built
side by side by signoff) deleted each other's files: the tail_starve
build of a CI run failed so. layout/kit.py loads the library with a
temp folder of its own (tests/core.test core-1.5). The subcells are
listed below, with their place in the core's coordinates of section 4.1.

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Contents
     - Place (um)
   * - varactor
     - layout/varactor.py
     - coupling cmim 70 by 70 um (TopMetal1 plate OUT, Metal5 plate G),
       six rfnmos PCells of 15 fingers (8 by 0.13 um) in a 3 by 2 array
       under the MIM at its inner edge, gate and guard rings, one
       Metal1-to-Metal5 stack per PCell to the plate, rhigh 0.5 by
       7.5 um to VB
     - x 12 to 83.6, mirrored to -83.6 to -12, y 0.4 to 72
   * - vco_pair
     - layout/pair.py
     - two npn13G2 mirrored about the axis, substrate rings contacted
       to VSS, emitters joined at the axis to TAIL, bases crossing to
       the far collector on Metal3 and Metal4, collectors stacked up
       to TopMetal1 at the cell's sides
     - x -11 to 11, y 54 to 72
   * - vco_bias
     - layout/bias.py
     - one row of 21 nmos PCells (14 by 0.5 um, 2 gates): the
       reference in the middle, eight outputs each side and two dummies
       at each end, inside a substrate-tie ring; the rhigh divider and
       the 20 um cmim
     - x -79 to 79, y 100 to 242
   * - fixed MIM
     - layout/vco_core.py
     - cmim 5.9 by 5.9 um, top plate on TopMetal1 to the right plate,
       bottom plate through TopVia1 to the left plate
     - x -3.55 to 3.55, y 16.45 to 23.55

The core adds the TopMetal2 leads with TopVia2 arrays onto each
coupling MIM's plate, the TopMetal2 VDD strap of the link with a stack
down to the divider, the Metal3 VTUNE strap between the banks and its
route to the lower edge, and the Metal2 risers of TAIL, VB and VSS
under the VDD strap. The core's bounding box is 168 by 242 um
(40,656 um2). The ports are labelled in the core's top cell: VDD on
the TopMetal2 strap, OUTP and OUTN on the leads, VTUNE on Metal3 at the
lower edge, IBIAS on Metal2 at the upper edge and VSS on Metal2.

signoff lists vco_core and varactor in signoff/vco.toml with RC
parasitics. drc, lvs and pex pass on both (section 7.7 gives the run).
Magic extracts each RF finger as one device and each tail device as
two fingers, and lvs drops the eight shorted dummies.

7.2 Extraction
--------------

``make`` writes the core's extraction with ``signoff extract
signoff/vco.toml vco_core varactor`` into build/extracted/, and
tools/core_study.tcl composes build/vco/vco_study.spice, the schematic's
top cell with the extracted core in place of vco_core and the spirals on
their pi model with the planned wiring. ``make study-core`` simulates
it with ``signoff sim -D vco_schematic=build/vco/vco_study.spice``,
since signoff simulates the top cell from its schematic until the top
cell is drawn. The tests below hold the extraction.

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - tests/core.test core-2.1
     - mirror ratio in the extracted core: 32 tail fingers of 7 um
       against the reference's 2, 16
   * - tests/core.test core-2.2, tests/bank.test bank-2.1
     - every bank finger of the extracted core and of the bank carries
       rfmode=1, and their count is the sizes file's
   * - tests/vco.test vco-3.1
     - operating point of the VCO on the extracted core against the
       schematic at tt and VTUNE 0.4 V: supply current within 1 % and
       the tail node within 5 mV
   * - tests/bank.test bank-3.1 to 3.5
     - gate wiring resistance of one PCell and of the bank against a
       hand figure from the drawn stack, ring and contacts

On the first drawing (60 fingers, four PCells) vco-3.1 read a supply
current of 0.8697 mA on the extracted core against 0.8712 mA on the
schematic, and the tail node at 0.3632 V against 0.3631 V. The bank's
gate wiring from the MIM's plate to the gate contacts reads 3.14 to
3.16 ohm per PCell in the extraction, against 2.83 ohm by hand (four
via levels of 18 cuts at 9 ohm, the gate ring's Metal1 fed at one bar
and tapped by 15 fingers). The bank as a whole reads 0.810 ohm against
0.707 ohm. Magic counts the 36 gate contacts of each PCell, which the
RF form of the model also holds in its own gate resistance, so a
quarter of the extracted gate wiring is counted twice. tests/bank.test
lists it as a miss (bank-3.5). It adds about 0.2 ohm in series with a
bank whose reactance is about 30 ohm at 5 GHz, a Q term near 150.

7.3 Varactor bank on its extraction
-----------------------------------

The varactor bench (``signoff sim signoff/vco.toml varactor``, runs
build/study/core_bank and, with ``--schematic``,
build/study/core_bank_schematic) reads the bank of 90 fingers as
below, at 5 GHz from OUT.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cmax (fF), extracted
     - Cmax (fF), schematic
     - Cmin (fF), extracted
     - Cmin (fF), schematic
     - least Q, extracted
     - least Q, schematic
   * - tt
     - 1019.9
     - 1206.6
     - 583.0
     - 646.8
     - 25.57
     - 30.25
   * - slow_hot
     - 979.5
     - 1156.1
     - 569.5
     - 627.3
     - 26.82
     - 31.04
   * - fast_cold
     - 1054.7
     - 1248.6
     - 596.0
     - 665.7
     - 24.41
     - 29.12

The extracted bank holds 15 % less capacitance at VTUNE 0 and 10 %
less at 1.2 V. The schematic simulates each finger with the model's
default pre_layout=1, which adds an estimate of the layout's overlap
and fringe capacitance (dlq and lov in the kit's model card), and the
extraction sets pre_layout=0 and carries the drawn wiring instead. The
wiring adds 45 fF from G to VTUNE and 80 fF from G to VSS at 60 fingers,
which the coupling MIM and the bank's own C dilute. The least Q falls
by 15 % with the contact and ring resistance of section 7.2.

7.4 Band re-centred on the extraction
-------------------------------------

The first drawing kept the schematic's 60 fingers and 112 fF. On its
extraction the osc bench (build/study/core_x, 20 ns record) read the
band below, the low edge within 24 to 45 MHz of 4.8 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin (GHz)
     - fmax (GHz)
     - cover_mhz
   * - tt
     - 4.7746
     - 5.6868
     - 25.4
   * - slow_hot
     - 4.7547
     - 5.6280
     - 45.3
   * - fast_cold
     - 4.7764
     - 5.6941
     - 23.6

The architecture's tuning plan also asks that the band hold with the
spiral's L 10 % below Mohan, which raises fmin by 5.4 %. The low edge
therefore needs about 100 fF more per side at VTUNE 0, while the high
edge could take about 90 fF. Fixed capacitance alone moves both edges
alike, so the bank was widened to 90 fingers (six PCells) and the fixed
MIM cut to 5.9 by 5.9 um (about 52 fF), which keeps the tuning ratio
for both. On the extraction at 90 fingers the osc bench
(build/study/core90, 20 ns record) read fmin 4.4113, 4.4253 and
4.3876 GHz and fmax 5.5185, 5.5068 and 5.4839 GHz at tt, slow_hot and
fast_cold, 374.7 MHz of cover at the low edge and 283.9 MHz at the high
edge. Scaled by the square root of the side's L, fmin reaches
4.664 GHz with L 10 % low. Section 7.5 gives the figures of the
finished benches.

On the schematic the same sizes read fmin 4.08 to 4.14 GHz and fmax
5.31 to 5.35 GHz (build/study/sch90), the high edge with 115 MHz of
cover. At slow_hot and VTUNE 0 the schematic starts in 8.6 ns, after
the last 50 cycles of the 20 ns record begin, so that point was
invalid. The osc bench's record is now 24 ns, and the startup bench's
settled run 24 ns and its step run 63 ns, for the same reason.

7.5 Figures on the extracted core
---------------------------------

``make study-core`` ran the osc, tank and startup benches on the VCO
with the extracted core (build/vco/vco_study.spice, the spirals on
their pi model with the planned wiring of section 4.2) at the three
corners, into build/study/core. The five figures are listed below
beside the limits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - fast_cold
     - Limit
   * - cover_mhz
     - 320.8
     - 309.1
     - 286.2
     - at least 0
   * - fmin / fmax (GHz)
     - 4.4130 / 5.5208
     - 4.4270 / 5.5091
     - 4.3893 / 5.4862
     - 4.8 / 5.2
   * - swing_mvpp (worst point)
     - 748.3
     - 531.5
     - 998.0
     - at least 400
   * - core_ma (worst point)
     - 0.9792
     - 0.9349
     - 1.0375
     - at most 3
   * - startup_ns
     - 9999 (fails)
     - 9999 (fails)
     - 9999 (fails)
     - at most 50
   * - tank Q
     - 11.604
     - 8.537
     - 15.416
     - at least 8

The band, swing, core current and tank Q hold at every corner. The
least margins are the tank Q at slow_hot (8.537, 6.7 % over its limit,
at VTUNE where f0 is 4.807 GHz) and the high band edge at fast_cold
(286 MHz). The extracted tank's Q is 8 % under the schematic's at tt
(11.604 against 12.626, build/study/sch90), from the bank's lower Q and
the contact resistance of section 7.2. Start-up misses as on the
schematic (section 5.7): at VTUNE 0.4 V the step run ends at 74.0 to
78.9 % of the settled swing, because the varactor gates are still
settling back to VB. At VTUNE 0 and 1.2 V the extracted core starts in
4.74 to 9.92 ns from the supply step, and the oxide reaches 1.64 to
1.81 V until the gates settle. The startup bench now steps at 4 ps. At
tt on the schematic it read 8.694 and 6.455 ns at VTUNE 0 and 1.2 V
against 8.682 and 6.440 ns at 2 ps, and the same 78.7 % at 0.4 V
(build/study/sch90_4p against build/study/sch90), in half the time.

7.6 Simulation time
-------------------

One osc run at tt (three tuning points of 24 ns) took 263.4 s on the
extracted core and 185.6 s on the schematic, each alone on one core
(``signoff sim signoff/vco.toml osc --corner tt``, build/study/time_ext
and build/study/time_sch), a ratio of 1.42. The architecture budgets
1.8 for it. With 90 fingers the schematic run itself takes 1.5 times
the 60-finger one, since every finger is one RF MOS instance.

7.7 Sign-off of the core
------------------------

The full run of .ci/run on a clean clone at commit db640d2 (two cores,
empty HOME) judged both cells as listed below. It ended with 691
passed and 0 failed and SIGNOFF OPEN, every open item standing in
signoff/pending.

.. list-table::
   :header-rows: 1

   * - Check
     - varactor
     - vco_core
   * - drc
     - no violation
     - no violation
   * - lvs
     - 92 devices and 4 ports match
     - 207 devices and 6 ports match
   * - pex
     - 194.1 fF, 1373 resistors of wiring
     - 598.1 fF, 3592 resistors of wiring
   * - area
     - 5,126.6 um2
     - 40,656 um2

8 Top cell and its extraction
=============================

8.1 Top cell
------------

The top cell vco is drawn by layout/vco.py in KLayout's batch mode. It
places the core of section 7 on the axis and two tank_1n0 spirals
read from build/layout/tank_1n0.gds, turned as section 4.1 describes,
and draws the output leads and the VDD link on TopMetal2 from the
core's edge at x = +-84 to the IND edges at x = +-114, where the
spirals' LA and LB stubs meet them. A Metal1 strap on each side joins
the bias block's VSS bar to the spiral's substrate tie. The spirals'
own LA and LB texts on TopMetal2 are removed, so that their pins take
the top cell's names. The ports are labelled on metal in the top cell
as listed below, the supplies on both sides.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place (um)
   * - OUTP, OUTN
     - TopMetal2
     - x = +-99, y = 20, on the output leads
   * - VDD
     - TopMetal2
     - x = +-99, y = 84, on the VDD link
   * - VSS
     - Metal1
     - x = +-99, y = 101.4, on the straps to the spiral ties
   * - VTUNE
     - Metal3
     - x = 0, y = 1, the core's lower edge
   * - IBIAS
     - Metal2
     - the core's upper edge

The top cell's bounding box is 777 by 242.5 um, 188,422.5 um2 as signoff
reads it (vco.area_um2), against the area row's 250,000 um2. The
picture below (doc/vco_top.png, written by layout/render.py from
build/layout/vco.gds) shows the two spirals, the leads and the link,
and the core between them.

.. image:: vco_top.png
   :width: 100 %

The same script writes vco/wires.txt from the shapes that it draws
(section 4.2), so the wires file follows the layout and is never typed
by hand. The top cell passes signoff's drc, and its lvs runs on the
kit's KLayout deck, since it holds the inductor2 devices.

8.2 Composed extraction
-----------------------

Magic cannot extract an inductor, so the VCO is signed off on a
netlist of its own, build/vco/vco_extracted.spice, named as the cell's
extracted netlist in signoff/vco.toml. tools/vco_extracted.tcl composes
it from what ``make vco`` built, in three parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Content
   * - core
     - build/extracted/vco_core.spice (``signoff extract``, RC)
     - 234 devices, 3,600 resistors and 160 capacitors of wiring
   * - spirals
     - build/thesp/tank_1n0_extracted.spice (``thesp pi``)
     - two inductor2 instances with shunt=0, each with its two shunt
       branches in plain numbers at rho_sub = 0.375 ohm m, the corner
       value of lowest Q
   * - top-level wiring
     - build/extracted/vco_wiring.spice (tools/vco_wiring.py and
       tools/vco_wiring.tcl, Magic, capacitance only)
     - 5.84 fF on each of OUTP and OUTN and 11.71 fF on VDD, 23.4 fF
       in all

The netlist is flat, as signoff's own extractions are. The core's
elements and inner nets take the prefix of its instance (xcore_tail
for XCORE's TAIL), which is where signoff looks for the benches' probes
of xdut.xcore.tail and xdut.xcore.xvp.g, and the ground node 0 that
signoff ties each floating piece to stays global. The spirals and the
wiring are placed as the schematic places XLP and XLN, every net under
the top cell's name, so no spiral pin is left under a label of its
own. The wiring part is extracted from a copy of the top cell without
the core and without the spiral metal inside IND (tools/vco_wiring.py),
since the spirals' metal is in their pi model. The tank loop's
inductance and its whole 5 GHz resistance are in the pi model's series
branch (section 4.2), so the top-level part holds no resistor on OUTP,
OUTN or VDD.

tests/top.test holds the composed netlist to the schematic: every
device once with the same sizes (180 RF fingers of 8 by 0.13 um, 34
mirror fingers of 7 by 0.5 um, two npn13G2, four MIMs of 10,234.81 um2
in all, four rhigh resistors and two inductor2 with shunt=0), no net
named LA or LB, the probe nets present, no resistor of the top level
on the tank nets, and the composer's refusals of a missing or garbled
input. signoff's pex passes on it with 1,365 fF of wiring, at least half
of what Magic finds on the whole layout.

8.2.1 HBT pin wiring
~~~~~~~~~~~~~~~~~~~~

Magic puts each npn13G2 pin on the root of its net, so the core's RC
extraction holds no resistance in the wires that join the pair to the
tank, to TAIL and across to the opposite collectors. Those wires were
counted by hand from the drawing of layout/pair.py and
layout/vco_core.py. Each collector and base path runs from the kit
cell's terminal to the TopMetal1 plate of the coupling MIM, where the
tank current flows, and each emitter path runs to the axis, where the
two emitters meet and the TAIL riser leaves. The kit cell's own
collector and base bars belong to the device and are left out.

The sheet and via resistances below come from the SG13G2 Process
Specification Rev. 1.2, sections 2.13 and 2.14. The tt column holds the
target values. The slow_hot column holds the maximum raised to 125 C
with the TC1 of section 2.13. The specification gives no temperature
coefficient for vias, so each via takes that of the metal below it, as
the spiral model does for TopVia2.

.. list-table::
   :header-rows: 1

   * - Layer
     - tt
     - slow_hot
     - Unit
   * - Metal1
     - 0.110
     - 0.180
     - ohm/sq
   * - Metal2 to Metal4
     - 0.088
     - 0.138
     - ohm/sq
   * - TopMetal1
     - 0.018
     - 0.0286
     - ohm/sq
   * - Via1
     - 9
     - 26.7
     - ohm per cut
   * - Via2 to Via4
     - 9
     - 26.9
     - ohm per cut
   * - TopVia1
     - 2.2
     - 5.37
     - ohm per cut

The squares and cuts of each pin's path and its resistance are listed
below. Q1, drawn on the right, has its collector on OUTP, and Q2 is its
mirror image. The cuts of one array are taken in parallel.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal (squares)
     - Vias (cuts)
     - tt (ohm)
     - slow_hot (ohm)
   * - Q1 collector to OUTP, Q2 collector to OUTN
     - Metal1 pad 0.97, Metal2 strap 1.83, TopMetal1 to the plate 0.23
     - Via1 4, Via2 102, Via3 102, Via4 102, TopVia1 18
     - 2.91
     - 8.19
   * - Q1 base to OUTN (Metal3 cross)
     - Metal1 pad 0.68, Metal2 drop 3.58, Metal3 cross 25.2, TopMetal1
       0.23
     - Via1 4, Via2 2, Via3 102, Via4 102, TopVia1 18
     - 9.66
     - 25.0
   * - Q2 base to OUTP (Metal4 cross)
     - Metal1 pad 0.68, Metal2 drop 4.58, Metal4 cross 25.2, TopMetal1
       0.23
     - Via1 4, Via2 2, Via3 2, Via4 102, TopVia1 18
     - 14.16
     - 38.3
   * - Q1 emitter, Q2 emitter to TAIL
     - Metal2 bar 2.96
     - none
     - 0.26
     - 0.41

The vias set these figures. The four Via1 cuts of every collector and
base pad give 2.25 ohm at tt, and each two-cut riser of a base cross
4.5 ohm. Q2's base climbs to Metal4 through one riser more than Q1's, so
it reads 47 % higher at tt. The base wiring is of the order of the
model's own extrinsic base resistance, which is 26 ohm at tt and about
38 ohm at slow_hot for npn13G2 at Nx=1 (rbx with its corner factor and
temperature exponent). The stack from Metal2 to TopMetal1 at each side
(0.39 ohm at tt) carries one device's collector current and the other's
base current, and it is counted in both pins.

A probe outside the project solved the same paths on the drawn shapes
of build/layout/vco_core.gds with KLayout's R extractor (tessellation,
every cut drawn, the same sheet and via values). Its figures are listed
below beside the hand figures.

.. list-table::
   :header-rows: 1

   * - Pin
     - tt, hand / extractor (ohm)
     - slow_hot, hand / extractor (ohm)
   * - Q1 collector
     - 2.91 / 3.00
     - 8.19 / 8.34
   * - Q1 base
     - 9.66 / 9.68
     - 25.03 / 25.07
   * - Q2 base
     - 14.16 / 14.15
     - 38.34 / 38.32
   * - Q1 emitter
     - 0.26 / 0.21
     - 0.41 / 0.33

The collector and base figures agree within 3 %. The hand count of the
emitter leaves out the width of the TAIL riser at the axis and reads
25 % high. The Metal3 cross of Q1's base, measured on the drawn shape,
is 12.6 by 0.5 um (6.3 um2 in a perimeter of 26.2 um), the 25.2 squares
of the hand count. Magic's lumped resistance of that shape alone reads
2 ohm in whole ohms, against 2.22 ohm by hand at tt.

tools/hbt_wiring.tcl writes a copy of the composed netlist with one
resistor in series with each collector, base and emitter, at the
slow_hot figures above. It finds each device by its collector net, so
the order of the instances in the file does not matter, and it refuses
a netlist without exactly two npn13G2 instances or with a pin that it
cannot read (tests/hbt_wiring.test). ``make study-hbt`` writes the copy
as below and runs the osc and tank benches at slow_hot on the composed
netlist as built (build/study/hbt_without) and on the copy
(build/study/hbt_with), both with ``signoff sim signoff/vco.toml osc
tank --corner slow_hot --samples 0 -j 2``, the second with ``-D
vco_extracted=build/vco/vco_hbt.spice``.

.. code-block:: text

   tclsh tools/hbt_wiring.tcl build/vco/vco_extracted.spice \
       "OUTP {c 8.19 b 25.0 e 0.41} OUTN {c 8.19 b 38.3 e 0.41}" \
       build/vco/vco_hbt.spice

Both runs read the netlist as the vco cell's extracted netlist, which
signoff/vco.toml names through the variable vco_extracted. signoff maps
the osc bench's probes of xdut.xcore.tail and the bank gates to the
flat names of that netlist only on the extracted path, and with
``--schematic`` the same probes find no vector in the flat composed
netlist. The runs used the osc bench of section 8.5 (16 ns a point).
Their figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure at slow_hot
     - composed netlist
     - with the HBT wiring
     - change
   * - f at VTUNE 0, fmin (GHz)
     - 4.4121
     - 4.4093
     - -2.8 MHz
   * - f at VTUNE 0.4 V (GHz)
     - 5.1253
     - 5.1218
     - -3.5 MHz
   * - f at VTUNE 1.2 V, fmax (GHz)
     - 5.4812
     - 5.4774
     - -3.8 MHz
   * - cover_mhz
     - 281.2
     - 277.4
     - -3.8 MHz
   * - swing at VTUNE 0 (mVpp), the worst point
     - 530.0
     - 529.6
     - -0.08 %
   * - swing at VTUNE 0.4 V (mVpp)
     - 809.8
     - 811.1
     - +0.16 %
   * - swing at VTUNE 1.2 V (mVpp)
     - 1015.6
     - 1017.0
     - +0.14 %
   * - core_ma (worst point)
     - 0.9342
     - 0.9345
     - +0.03 %
   * - tank Q
     - 9.3778
     - 9.3712
     - -0.07 %
   * - tank f0 (GHz)
     - 5.18541
     - 5.18539
     - -0.02 MHz

The wiring lowers the band by 2.8 to 3.8 MHz, under 0.07 % of
frequency, as expected from the delay that the base resistance adds to
the loop. It moves the swing by under 0.2 % and the worst swing by
0.4 mVpp. The tank bench, which runs with the tail off, reads Q 0.07 %
lower and the same f0, since there the wiring lies in series with the
transistors' small junction capacitances alone. The composed netlist
without these resistors therefore errs by under 0.1 % of frequency,
towards a higher band, against 277 MHz of cover at slow_hot. Only
slow_hot was run, the corner of the highest wiring resistance and the
least swing. The tt and fast_cold corners were not run.

8.2.2 Coupling between the leads and the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The composition leaves out the capacitance between the top-level leads
and the core's metal, because the wiring part is extracted without the
core. It also counts the TopMetal2 fringe twice where the leads meet the
core's edge, once in the core's extraction and once in the wiring part.
A single capacitance extraction of the whole top cell with only the
spiral metal inside IND removed, a probe outside the project, found the
coupling that the composition leaves out to be 0.14 fF per side, from
the lead ends beside the bank MIMs. It found the doubled fringe to be
1.25 fF too much on each tank node and 2.47 fF on VDD. With the netlist
moved onto that single extraction, the osc bench at tt read fmin 2.3 MHz
and fmax 4.5 MHz higher. The composition therefore errs by under 0.1 %
of frequency, towards a lower band, and it stands unchanged.

8.3 Rows after extraction
-------------------------

The full sign-off run on the top cell (``signoff run signoff/vco.toml
-j 4``, build/signoff/vco) simulated every row on the composed netlist.
The worst figure of each row at each corner is listed below, beside the
schematic's from the same benches on the same sizes and drawn wiring
(``make study-top``, build/study/top_schematic and
build/study/top_schematic_step). The sampled rows give the worst of the
eight mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, extracted / schematic
     - slow_hot, extracted / schematic
     - fast_cold, extracted / schematic
     - Limit
   * - band (cover_mhz)
     - 293.7 / 152.4
     - 281.2 / 146.7
     - 270.1 / 110.0
     - at least 0
   * - fmin / fmax (GHz), extracted
     - 4.3920 / 5.4937
     - 4.4121 / 5.4812
     - 4.3666 / 5.4701
     - 4.8 / 5.2
   * - fmin / fmax (GHz), schematic
     - 4.1099 / 5.3524
     - 4.1348 / 5.3467
     - 4.0822 / 5.3100
     - 4.8 / 5.2
   * - core_current, eight samples (mA)
     - 1.0176 / 0.9928
     - sampled at tt only
     - sampled at tt only
     - at most 3
   * - swing, eight samples (mVpp)
     - 711.2 / 668.2
     - sampled at tt only
     - sampled at tt only
     - at least 400
   * - core_current_corners (mA)
     - 0.9735 / 0.9692
     - 0.9342 / 0.9273
     - 1.0331 / 1.0344
     - at most 3
   * - swing_corners (mVpp)
     - 722.5 / 704.7
     - 530.0 / 482.7
     - 931.7 / 987.7
     - at least 400
   * - startup (ns)
     - 9999 / 9999
     - 9999 / 9999
     - 9999 / 9999
     - at most 50
   * - tank_q
     - 11.179 / 12.624
     - 9.378 / 9.284
     - 14.140 / 15.554
     - at least 8
   * - area (um2)
     - 188,422.5
     - the same cell
     - the same cell
     - at most 250,000

Every binding row but startup holds after extraction. The extracted
VCO runs 277 to 284 MHz above the schematic at fmin and 134 to 160 MHz
above it at fmax, because the extracted bank holds less capacitance
than the schematic's (section 7.3), and
the re-centring of section 7.4 set the sizes on the extraction. The
least
margins are the high band edge at fast_cold (270.1 MHz of cover, fmax
5.4701 GHz), the swing at slow_hot (530.1 mVpp, 33 % over 400) and the
tank Q at slow_hot (9.378, 17 % over 8, at VTUNE 0.4 V where f0 is
5.185 GHz). The area is the top cell's bounding box, 188,422.5 um2.

The CI run of section 8.7 (commit 746666a), with the osc bench of
section 8.5, read every row at the same figures within 0.1 mVpp and
0.0002 mA: band 293.7, 281.2 and 270.1 MHz, core_current_corners
0.9736, 0.9342 and 1.0333 mA, swing_corners 722.5, 530.0 and 931.8
mVpp, tank_q 11.179, 9.378 and 14.140, and over the eight samples
swing 711.2 mVpp and core_current 1.0176 mA at worst.

8.4 Start-up
------------

The startup row misses after extraction as it did on the schematic
(section 5.7). The startup bench read the figures below on the
composed netlist in the full sign-off run at commit f329df7, when it
still ran every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE 0: start-up, oxide peak
     - VTUNE 0.4 V: step swing over settled swing
     - VTUNE 1.2 V: start-up, oxide peak
   * - tt
     - 6.895 ns, 1.730 V
     - 76.8 %
     - 5.658 ns, 1.143 V
   * - slow_hot
     - 10.007 ns, 1.644 V
     - 74.0 %
     - 6.632 ns, 1.145 V
   * - fast_cold
     - 5.935 ns, 1.805 V
     - 80.5 %
     - 4.932 ns, 1.140 V

At VTUNE 0 and 1.2 V the VCO starts within 10 ns of the supply step.
At VTUNE 0.4 V, where the bank's capacitance is steepest in its gate
voltage, the swing 63 ns after the step is still 20 to 26 % under its
settled value, because each bank's gate, kicked up through its 70 um
coupling MIM when OUTP and OUTN rise with VDD, settles back to VB
through the 22.5 kohm bias resistor with a time constant near 0.5 us.
The bench therefore prints the failing 9999 ns at every corner, and
vco:spec:startup stays pending. The oxide peak at VTUNE 0 after the
step (1.64 to 1.81 V) comes from the same kick. A lower bias
resistance would shorten the settling only at a cost in tank Q (the
bias resistors already take about 3 % of it), so the mend is a
power-up assist that ties the gates to their bias for the first tens of
nanoseconds after the step.

The bench now runs VTUNE 0.4 V first and stops there once the point
fails (section 8.5.1), so a CI run reads that point alone. ``signoff
sim signoff/vco.toml startup --corner tt,slow_hot,fast_cold`` read 76.8,
74.0 and 80.5 % of the settled swing at 0.4 V, the same as above, and
stopped after it in 166 to 187 s a corner, against 515 to 757 s for
the three points.

Such an assist was designed on the schematic (build/study/assist, the
osc, tank and startup benches at 20 ns, not drawn). An nMOS from the
gate to VB does nothing, because with its gate at 1.2 V it cannot pass
the 0.84 to 1.0 V there, and VB itself is too weak (about 14 kohm from
the divider) to hold the kicked gates. The circuit that worked holds a
pulse line PUB low for about 12 ns after the step, from an rhigh and a
20 um MIM squared by two inverters. While PUB is low a pMOS header
powers a stiff divider of ten 2 by 2 um rhigh units with the bias
divider's 3 to 7 ratio (VB2, about 200 ohm), a 20 um pMOS in each bank
ties the gate to VB2 and a 2 um pMOS ties VB to it. At the operating
point PUB is at VDD, VB2 at 0 V, and VB and the gates are unchanged.
Its figures are listed below against the schematic without it.

.. list-table::
   :header-rows: 1

   * - Schematic
     - Corner
     - Start-up at VTUNE 0 / 0.4 / 1.2 V (ns)
     - cover_mhz
     - tank Q
   * - without assist
     - tt
     - 8.69 / fails (78.7 %) / 6.46
     - 152.4
     - 12.62
   * - with assist
     - tt
     - 14.12 / 13.54 / 13.66
     - 122.6
     - 12.64
   * - with assist
     - slow_hot
     - about 22 / 16.26 / 15.09
     - settled run late at VTUNE 0
     - 9.29
   * - with assist
     - fast_cold
     - 11.65 / 11.55 / 11.20
     - 82.6
     - not run

With the assist the step run ends at 100 to 102 % of the settled swing
at VTUNE 0.4 V, and every point starts within 22 ns. The switches'
off capacitance costs about 30 MHz of cover, which the fixed MIM can
give back, and the oxide peak after the step falls only from 1.727 to
1.685 V at tt, because it comes from the common-mode ring in the first
0.3 ns, before the assist acts. The assist adds about 124 um of pMOS
width, a 20 um MIM and eleven rhigh resistors, and draws about 1.8 mA
only during the pulse. It is not yet drawn, so the row stays pending.
Its mismatch, its run on the extraction and a slow supply ramp (which
gives no pulse, and spreads the kick as well) are still to be run.

8.5 Record, seed and time step
------------------------------

The osc bench reads no start-up row, so it seeds the tank near its
amplitude and runs each tuning point for 16 ns at a 4 ps step. The
seed moves 60 fC from OUTN to OUTP over 10 ps, about 100 mV across the
tank at VTUNE 0 and 160 mV at 1.2 V. That is under every settled
amplitude (265 mV at slow_hot and VTUNE 0), so a live point still
grows from its seed, and the post script marks a point whose final
peak lies more than 2 % under its largest peak in the first 0.5 ns
as decaying, a loop gain under one that a large seed would otherwise
hide. The growth
takes 1.2 to 1.7 ns to 90 %, and the last 50 cycles at 4.37 GHz then
begin at 4.6 ns. The record still holds 50 cycles after the growth
down to 3.8 GHz, so that varactor_band, which pulls VTUNE 0 to 3.85
GHz, is read by the band row itself (section 9). The startup bench's settled run takes the same seed
and record, and its step run keeps the thermal seed of 30 aC.

The present bench was run beside the one it replaces (a 30 aC seed and
22 ns a point, as at commit f329df7) on the composed extraction at
every corner and tuning point, with ``signoff sim signoff/vco.toml osc
--corner tt,slow_hot,fast_cold --samples 0`` in this issue's working
tree. The figures of each point are listed below, old / new.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE (V)
     - f (GHz), old / new
     - swing (mVpp), old / new
     - current (mA), old / new
   * - tt
     - 0
     - 4.3920 / 4.3921
     - 722.5 / 722.5
     - 0.9155 / 0.9155
   * - tt
     - 0.4
     - 5.0079 / 5.0079
     - 1027.0 / 1027.0
     - 0.9396 / 0.9397
   * - tt
     - 1.2
     - 5.4936 / 5.4935
     - 1394.7 / 1394.9
     - 0.9736 / 0.9736
   * - slow_hot
     - 0
     - 4.4121 / 4.4121
     - 530.0 / 530.0
     - 0.8986 / 0.8986
   * - slow_hot
     - 0.4
     - 5.1253 / 5.1253
     - 809.8 / 809.8
     - 0.9183 / 0.9183
   * - slow_hot
     - 1.2
     - 5.4812 / 5.4812
     - 1015.7 / 1015.7
     - 0.9342 / 0.9342
   * - fast_cold
     - 0
     - 4.3666 / 4.3666
     - 931.7 / 931.8
     - 0.9625 / 0.9626
   * - fast_cold
     - 0.4
     - 4.8401 / 4.8401
     - 1227.8 / 1227.8
     - 0.9853 / 0.9853
   * - fast_cold
     - 1.2
     - 5.4701 / 5.4700
     - 1738.3 / 1737.8
     - 1.0332 / 1.0332

No frequency moves by more than 0.1 MHz and no swing or current by
more than 0.03 %, against the 3 MHz and 1 % allowed. Records of 14 and
15 ns read the same within 0.5 MHz, but under varactor_band the VTUNE
0 point at 3.85 GHz could not hold 50 cycles after its growth in
15 ns and was invalid, so the record is 16 ns. The 14 ns run at tt
stopped on a time step too small exactly at 14 ns, so the stop time
lies off the 4 ps grid (16.001 ns). Each run took about 0.7 of the
old one's time (100 to 147 s against 141 to 201 s, three runs side by
side on a loaded machine; section 8.7 gives the times on two
cores).

The frequency, the swing and the current rise with VTUNE at every
corner (table above). The bench therefore reads the band from the ends
of the tuning range, and the post script marks a run whose frequency
does not rise with VTUNE as invalid, because the early stop and the
sample runs below rely on it.

The 4 ps step was chosen on the composed netlist against 2 ps, on a
24 ns record (build/study/top) and a 20 ns one (build/study/osc20_4).
The 4 ps step read fmin 3.3 to 9.7 MHz and fmax 4.5 to 15.1 MHz low,
most at fast_cold, and swing, current and start-up within 0.6 %. A low
fmax is on the safe side of the band's upper edge, and 9.7 MHz is
small against 270 MHz of cover.

8.5.1 Order of the points and early stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench runs VTUNE 0, then 1.2 V, then 0.4 V, and the startup
bench runs 0.4 V first, because a fault most likely fails there. After
each point the deck runs ``tclsh $ROOT/benches/osc_post.tcl next`` (or
the startup script), which judges the points so far against the bounds
of the locked limits file and writes osc_stop.raw, a one-point rawfile
that the deck loads, since ngspice's control language reads no other
file. A figure is judged early only on the side that more points
cannot undo. The least swing and the cover can only fall, the largest
current and the latest start-up can only rise, and the cover takes
fmin from the lowest VTUNE and fmax from the highest. A run that stops
prints the bench's failing values and a line that names the figure,
its value and its bound. The post script judges every stop again from
the data, and a point that is missing without a bound past is an
error. A design that holds its rows runs every point.

tests/osc.test osc-5.1 to 5.5 and osc-6.1 to 6.23 hold the decay and
tuning rules and the early stop: a planted decaying oscillation, a
decay of 2.1 and 1.9 % against the 2 % bound, each bound with a point
on either side (399.9 and 400.1 mVpp, 3.001 and 2.999 mA, fmin 4800.1
and 4799.9 MHz, fmax 5199.9 and 5200.1 MHz), the least swing and the
largest current of two points in both orders, a middle point that does
not set fmin, the deck's rawfile, and missing and garbled limits
files. tests/startup.test startup-5.1 to 5.7 do the same for start-ups
of 50.1 and 49.9 ns.

8.5.2 Mismatch samples
~~~~~~~~~~~~~~~~~~~~~~

The swing and core_current rows carry eight mismatch samples at tt.
Each sample runs VTUNE 0 and 1.2 V only, because the corners put the
least swing at VTUNE 0 and the largest current at 1.2 V. The deck
writes ngspice's parameter listing (``listing param``) to
osc_listing.txt, and a run whose models define the kit's mismatch
parameters (sg13g2_lv_nmos_delvto_mm and its kin, from the kit's
mismatch library sections) is a sample. signoff's corner run at tt has
the same seed and no such parameter, so it runs every point. Two
samples run with the old bench at all three points and with this one
at the ends read the same swing (712.2 and 757.6 mVpp) and current
(0.9590 and 1.0176 mA), and the middle point of the old runs lay
inside the ends for both figures (``signoff sim signoff/vco.toml osc
--corner tt --samples 2``).

8.6 Inductance uncertainty
--------------------------

The spiral's L is Mohan's current-sheet value, and the Greenhouse sum
puts it 5.2 % lower for tank_1n0. The osc bench ran on the composed
extraction with the pi model's L1 scaled by 0.948 (the Greenhouse
estimate) and by 0.900 (10 % below Mohan), which scales the half of
the tank wiring that L1 carries too (``make study-top``,
build/study/top_l948 and build/study/top_l900). The figures are listed
below beside the run at Mohan's L of section 8.3.

.. list-table::
   :header-rows: 1

   * - L1
     - Corner
     - fmin (GHz)
     - fmax (GHz)
     - cover_mhz
     - swing_mvpp
     - start-up at VTUNE 0 (ns)
   * - Mohan
     - tt
     - 4.3921
     - 5.4936
     - 293.6
     - 722.5
     - 4.640
   * - Mohan
     - slow_hot
     - 4.4122
     - 5.4812
     - 281.2
     - 530.1
     - 7.312
   * - Mohan
     - fast_cold
     - 4.3666
     - 5.4701
     - 270.1
     - 931.8
     - 3.725
   * - 0.948
     - tt
     - 4.5087
     - 5.6444
     - 291.3
     - 682.0
     - 4.664
   * - 0.948
     - slow_hot
     - 4.5275
     - 5.6273
     - 272.5
     - 495.1
     - 7.674
   * - 0.948
     - fast_cold
     - 4.4839
     - 5.6256
     - 316.1
     - 881.5
     - 3.681
   * - 0.900
     - tt
     - 4.6251
     - 5.7941
     - 174.9
     - 644.5
     - 4.698
   * - 0.900
     - slow_hot
     - 4.6425
     - 5.7729
     - 157.5
     - 462.1
     - 8.113
   * - 0.900
     - fast_cold
     - 4.6010
     - 5.7798
     - 199.0
     - 835.1
     - 3.641

The band holds at both, so no crossing is lost. At 10 % below Mohan the
low edge sets the cover, 157.5 MHz at slow_hot, and the swing falls to
462.1 mVpp there, still 15 % over the limit. Were the band lost at the
low edge, the fixed MIM (5.9 um, about 52 fF) would be the one to grow,
since it moves fmin and fmax together. The start at slow_hot and VTUNE
0 grows to 8.11 ns. These runs took the 20 ns record that section 8.5
replaced, whose last 50 cycles there began at 9.2 ns.

8.7 Simulation time
-------------------

The times below come from .ci/run on a clean clone of commit 746666a
with an empty HOME, pinned to two cores (``taskset -c 0,1``) on an
otherwise quiet machine. The whole run took 1470 s (24.5 min) against
the 38 min that the present checks may take, and against 48 min for
the same run at commit f329df7. Its checks took the times below.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s), this run
     - Time (s), f329df7
   * - install, build and 852 project tests
     - 242
     - 235
   * - lock
     - 2
     - 1
   * - drc, 11 cells
     - 34
     - 35
   * - pex, 11 cells
     - 235
     - 194
   * - lvs, 11 cells
     - 319
     - 363
   * - spec
     - 1020
     - 2195
   * - faults
     - 206
     - 471

signoff runs two benches side by side on the two cores. Each run's
time, from the start of its ngspice log to its post script's report,
is listed below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Points a run
     - Time a run (s)
   * - osc, corners
     - tt, slow_hot, fast_cold
     - 3 of 16 ns
     - 115, 101, 162
   * - osc, mismatch samples
     - eight at tt
     - 2 of 16 ns (VTUNE 0 and 1.2 V)
     - 83 to 92
   * - startup
     - tt, slow_hot, fast_cold
     - 1 (VTUNE 0.4 V fails and stops the run), 16 ns settled and 63 ns
       from the step
     - 178, 164, 193
   * - tank
     - tt, slow_hot, fast_cold
     - AC sweep
     - 99, 110, 95

The runs add up to about 1920 core-seconds, so spec's 1020 s is the
two cores' share with about 6 % of scheduling. An osc point of 16 ns
costs about 30 s and each run about 25 s more, most of it the
operating point of the 180 RF fingers and the parameter listing.

The faults item ran the three faults in 206 s. Each circuit fault
rebuilds the VCO with ``make vco`` in 17 to 18 s and runs the osc bench
at the three corners, and each stopped at its first failing point
where it could. The times of the fault runs are listed below; they
overlap, because the two circuit faults ran side by side with their
corners.

.. list-table::
   :header-rows: 1

   * - Fault
     - Wall time (s)
     - Points run at tt, slow_hot, fast_cold
   * - shorted_turn
     - 2
     - geometry check only
   * - varactor_band
     - 205
     - 2, 1, 2
   * - tail_starve
     - 186
     - 1, 1, 3 (fast_cold holds its swing at 403.6 mVpp)

At the earlier 24 ns and 2 ps the composed netlist's osc runs took 285
to 320 s with four side by side (section 8.5), against about 185 s for
the schematic alone on one core (section 7.6).

8.8 Folded banks for study runs
-------------------------------

Each varactor bank of the schematic holds 90 RF MOS fingers, one
sg13_lv_nmos instance per finger, and these fingers carry most of the
equations of a schematic run. For study runs, tools/fold_study.tcl
writes build/vco/vco_folded.spice from vco/vco.spice, vco/vco_core.spice
and vco/varactor.spice. In it each bank is one sg13_lv_nmos with m=90
and the fingers' own w, l, ng and rfmode (8 by 0.13 um, one gate,
rfmode=1), beside the same coupling MIM and bias rhigh. The kit's
device takes m, which a subcircuit of the project's own never does.
The core and the bank are renamed vco_core_folded and varactor_folded,
while XCORE, XVP, XVN and the gate net G keep their names, so the
benches' probes (xdut.xcore.tail, xdut.xcore.xvp.g and
xdut.xcore.xvn.g) read the same nodes. The tool writes nothing and
exits 1 when an input is missing or garbled, when the bank holds no
finger, or when two fingers differ in their nets or in any parameter
but m (tests/fold.test fold-1.1 to 3.10).

signoff builds each run's netlist (cells.spice in the run's folder)
from the vco schematic that it is given and the cells that this calls,
and it did not put the configuration's own vco_core and varactor in
beside the renamed cells. Each folded run's cells.spice holds exactly
one sg13_lv_nmos with rfmode=1, XM1 with m=90 in varactor_folded,
which XVP and XVN call, and each unfolded run's holds the 90 fingers of
varactor.

``make study-fold`` ran the osc bench of section 8.5 on both forms at
the three corners without samples, first ``signoff sim signoff/vco.toml
osc --corner tt,slow_hot,fast_cold --samples 0 --schematic -j 3 --out
build/study/unfolded`` and then the same with ``-D
vco_schematic=build/vco/vco_folded.spice --out build/study/fold``. It
was run with ``-o build/thesp/tank_1n0_pi.lib``, so the spiral's model
was taken as built. Each run's post.log (spec/osc/CORNER/ in the run's
folder) gives the figures below, unfolded / folded. VTUNE 0 gives fmin
and 1.2 V fmax, and the difference is the folded figure less the
unfolded one.

.. list-table::
   :header-rows: 1

   * - Corner
     - VTUNE (V)
     - f (GHz), unfolded / folded
     - swing (mVpp), unfolded / folded
     - current (mA), unfolded / folded
     - Difference
   * - tt
     - 0
     - 4.1100 / 4.1100
     - 704.6 / 704.6
     - 0.9152 / 0.9152
     - none
   * - tt
     - 1.2
     - 5.3522 / 5.3522
     - 1344.6 / 1344.7
     - 0.9692 / 0.9692
     - +0.1 mVpp
   * - tt
     - 0.4
     - 4.7805 / 4.7805
     - 968.2 / 968.2
     - 0.9357 / 0.9357
     - none
   * - slow_hot
     - 0
     - 4.1348 / 4.1348
     - 482.7 / 482.7
     - 0.8968 / 0.8968
     - none
   * - slow_hot
     - 1.2
     - 5.3467 / 5.3467
     - 915.1 / 915.1
     - 0.9273 / 0.9273
     - none
   * - slow_hot
     - 0.4
     - 4.9305 / 4.9305
     - 725.4 / 725.4
     - 0.9134 / 0.9134
     - none
   * - fast_cold
     - 0
     - 4.0823 / 4.0823
     - 987.6 / 987.7
     - 0.9685 / 0.9686
     - +0.1 mVpp, +0.1 uA
   * - fast_cold
     - 1.2
     - 5.3098 / 5.3096
     - 1775.5 / 1775.3
     - 1.0344 / 1.0343
     - -0.2 MHz, -0.2 mVpp, -0.1 uA
   * - fast_cold
     - 0.4
     - 4.5827 / 4.5827
     - 1248.4 / 1248.4
     - 0.9886 / 0.9886
     - none

The largest frequency difference is 0.2 MHz (0.004 %), at fmax at
fast_cold, and no swing or current moves by more than 0.011 %. The
post script prints the frequency to 0.1 MHz, so every other point
agrees to that step. The cover reads 152.2, 146.7 and 109.8 MHz
unfolded and 152.2, 146.7 and 109.6 MHz folded at tt, slow_hot and
fast_cold. An earlier run of the same two commands gave the same
post.log at every corner.

Each corner ran as one job of three side by side (``-j 3``) on the
eight cores of the machine, with one to four other ngspice runs beside
the unfolded ones and one beside the folded ones. The times below run
from the deck's writing to the post script's log, three tuning points
of 15 ns each, the osc bench's record before it became 16 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - unfolded (s)
     - folded (s)
     - Ratio
   * - tt
     - 76.8
     - 5.0
     - 15.3
   * - slow_hot
     - 69.3
     - 4.6
     - 15.1
   * - fast_cold
     - 94.1
     - 6.5
     - 14.5

The whole target took 102.0 s. Both runs exit with status 1, because
the buffer's rows (buffer_swing and buffer_current) are not measured
while the buffer is not built, so ``make study-fold`` runs the folded
form regardless and then fails.

Only study runs on the schematic (crossings, ramps and what-ifs) may
use the folded netlist. The signed-off netlists, vco/varactor.spice,
vco/vco_core.spice and the composed extraction, are never folded, and
no row of the sign-off and no CI run reads a folded run. The agreement
above holds for the bench and the sizes of these runs.

9 Planted faults
================

Each fault of the specification is a patch in tests/faults/ that
signoff applies to a copy of the project in its faults item. The two
circuit faults patch vco/sizes.txt, the one source of the netlists and
the layout, and rebuild with ``make vco``, which redraws the core and
the top cell, rewrites vco/wires.txt and the pi model, and composes the
extracted netlist again (design review finding 13), in 17 to 18 s.
The osc bench runs VTUNE 0 first and then 1.2 V, and stops at the
first point that puts a figure past its limit, printing the failing
values (section 8.5.1). The faults are listed below with what the
faults item of the CI run of section 8.7 (commit 746666a) read under
them on the composed netlist.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Row that must fail
     - Reading under the fault
   * - varactor_band
     - every finger of both banks 12 um wide in place of 8 um
     - band
     - At tt and fast_cold VTUNE 0 runs at 3.8461 and 3.8341 GHz and
       VTUNE 1.2 V at 4.8948 and 4.8938 GHz, and the run stops there
       with cover_mhz -305.2 and -306.2. At slow_hot VTUNE 0 runs at
       3.8567 GHz with 344.8 mVpp, and the run stops on the swing
   * - tail_starve
     - tail copies cut from sixteen to eight, the tail halved
     - swing_corners
     - At tt VTUNE 0 reads 303.3 mVpp and the run stops on the swing.
       At slow_hot VTUNE 0 decays from the seed's 104.1 mV to 65.1 mV
       (131.0 mVpp at 16 ns), is invalid and stops the run. fast_cold
       runs every point and holds at 403.6 mVpp

Both circuit faults are caught by their rows (faults item, 3 of 3,
206 s), and every stop prints the failing values. Under varactor_band
the band falls to 3.83 to 4.89 GHz, and the catch comes from the band
itself at tt and fast_cold. Under tail_starve the core draws 0.48 to
0.52 mA, and the catch comes from the swing itself at tt and from a
decaying point at slow_hot, which the old bench read as dead (2.6
mVpp from its thermal seed), while fast_cold passes by 3.6 mVpp. The
shorted_turn fault makes the geometry check print "shorted turn" as
before.

10 Open items
=============

The items below are open in this release. Those that the specification
holds stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Start-up from a supply step
     - The startup row is unmet on the composed extraction. At VTUNE
       0.4 V the swing stays at 74.0 to 80.5 % of its settled value
       63 ns after the step, because the varactor gates settle to VB
       over about 0.5 us (section 8.4). A power-up assist for the gate
       bias is not drawn.
   * - Oxide after power-up
     - After a supply step the gate-oxide voltage of the thin-oxide
       bank reaches 1.64 to 1.81 V at VTUNE 0 until the gates settle,
       over the 1.2 V class (section 8.4). No row holds it.
   * - Phase noise
     - The pnoise bench is not built. The row is a stretch row and gates
       nothing.
   * - Crossings
     - The osc bench has run outside CI at ss, 1.14 V, -40 C and at ff,
       1.14 V, 125 C on the schematic (section 5.5), and with L 5.2 %
       and 10 % below Mohan on the composed extraction (section 8.6).
       The crossings of passives against transistors have not run
       (thesp:crossings).
   * - Oxide margin
     - In steady oscillation the bank's peak oxide voltage reaches
       1.074 V at fast_cold on the composed extraction, 10.5 % below the
       1.2 V class.
   * - Tank Q margin
     - 17 % at slow_hot on the composed extraction (9.378, section 8.3),
       against a spiral that may be 15 % worse than modelled.
   * - Gate contacts counted twice
     - The core's extraction holds the bank's gate contacts, which the
       RF model also holds, about 0.2 ohm per bank (section 7.2,
       tests/bank.test bank-3.5).
   * - Loop resistance in the core counted twice
     - The 218 um of the tank loop inside the core carry their
       resistance in the pi model and in the core's RC extraction,
       0.31 ohm of the loop at tt in the model (section 4.2). It errs
       towards a lower tank Q.
   * - HBT pin wiring
     - The composed netlist holds no resistance in the wires to the
       npn13G2 pins (8.2 to 38.3 ohm at slow_hot by hand). Added in a
       study run at slow_hot it lowers the band by 2.8 to 3.8 MHz and
       moves the swing by under 0.2 % (section 8.2.1). tt and
       fast_cold were not run.
   * - Lead-to-core coupling
     - The composition leaves out 0.14 fF per side and counts 1.25 fF
       of fringe twice on each tank node, under 0.1 % of frequency
       towards a lower band (section 8.2.2).
   * - Record length
     - The osc bench's record is 16 ns from a seed of about 100 mV. At
       fmin (4.37 GHz) the last 50 cycles begin at 4.6 ns, after
       growth of 1.2 to 1.7 ns, and a point down to 3.8 GHz is still
       read (section 8.5).
