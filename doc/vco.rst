=====================
LC VCO at 5 GHz
=====================

1 Design
========

The VCO is a cross-coupled npn13G2 pair whose collectors are fed from
VDD through two tank_1n0 spirals, tuned by inversion-mode varactors
built from the kit's RF MOS device and biased by an NMOS tail mirror
from a 50 uA reference at IBIAS. It runs from 1.2 V and covers 4.8 to
5.2 GHz at the three locked corners. This release holds the tuning plan
of section 2. The core, its benches and its layout follow.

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
     - tank nodes

2 Tuning
========

Each side of the tank holds one varactor bank (cell ``varactor``,
vco/varactor.spice, written by tools/varactor_netlist.tcl). The bank is
60 fingers of the thin-oxide RF MOS device (sg13_lv_rf_nmos, that is
sg13_lv_nmos with rfmode=1), each 8 um wide and 0.13 um long and drawn
and simulated as one instance. Source and drain sit on VTUNE and the
bulk on VSS. The gates are AC coupled to the tank node through a 70 um
square cap_cmim (7.36 pF) and held at VB, three quarters of VDD, through
an rhigh resistor of 0.5 by 7.5 um. A 10.3 um square cap_cmim (161 fF)
across OUTP and OUTN sets the fixed capacitance.

The figures of this section come from ``make study``, which runs
benches/varactor.sp and benches/tank.sp on the schematics with
``signoff sim`` at tt, slow_hot and fast_cold. The tank bench runs on
vco/tank_plan.spice, which holds the spirals, both banks, the bias
divider and the fixed MIM, and stands for the npn13G2 pair and the
wiring with an estimated 55 fF on each side.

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
bench of the next issue runs the bank at three corners, eight mismatch
samples and several tuning points in CI, so the finger count is held
to about 60 per side. The 8 um finger is the narrowest that gives the
bank its capacitance range within that count, at Q 27 to 30. Each RF
finger adds to the run time of every transient, and if the osc bench
cannot meet the CI budget with 120 fingers, the count is the first
thing to give, at the cost of the margin case at the end of section
2.4.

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

The peak voltage across the gate oxide was read from a 2 ns transient
with a 0.25 V sine at 5 GHz on the tank node (1.0 Vpp differential,
above the swing the tail is planned for), at VTUNE 0 and 1.2 V. The
figures are listed below against each device's voltage class.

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
   * - bank, AC coupled, gates at 0.75 VDD
     - 1.2
     - 1.120
     - 1.079
     - 1.161
   * - S-Varicap, gate biased from VTUNE
     - 3.3
     - 1.442
     - 1.443
     - 1.441

A thin-oxide gate on the tank node would see VDD plus the swing, up to
1.51 V, so the bank's gates are AC coupled and biased at three quarters
of VDD, as the plan allows. The bank then stays within 1.2 V up to about
0.29 V of swing per side at fast_cold. The transient at slow_hot with
VTUNE at 1.2 V runs through on every candidate and on the bank.

2.4 Capacitance and band
------------------------

The bank gives the capacitance range below (benches/varactor.sp, bank
row), with its lowest Q and the VTUNE where it falls.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cmax (fF)
     - Cmin (fF)
     - Ratio
     - Q min
     - at VTUNE (V)
   * - tt
     - 858.85
     - 447.31
     - 1.920
     - 28.77
     - 0.0
   * - slow_hot
     - 819.00
     - 431.59
     - 1.898
     - 29.67
     - 0.0
   * - fast_cold
     - 894.14
     - 463.13
     - 1.931
     - 27.60
     - 0.4

Beside the bank, each side carries the spiral's own shunt capacitance,
the estimated 55 fF of the npn13G2 pair and the wiring, and twice the
161 fF MIM across the tank. The MIM follows the capacitor corner (plus
10 % at slow_hot, minus 10 % at fast_cold), so it helps one band edge
and costs the other at every corner. The finger count and the MIM were
set together so that, at every corner, the low edge holds with 2 %
margin with L 10 % below the Mohan value and the high edge holds with
2 % margin at L = 0.991 nH (the sized spiral, doc/spiral.md section
6.1). At 0.991 nH each side then needs at least 1.155 pF at 4.704 GHz
and at most 0.908 pF at 5.304 GHz, and at 0.892 nH at least 1.283 pF.

The tank bench reads the resonance of the planned tank directly, with
the tail off. The range at each corner is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin, VTUNE 0 (GHz)
     - fmax, VTUNE 1.2 V (GHz)
     - Margin below 4.8 GHz
     - Margin above 5.2 GHz
   * - tt
     - 4.437
     - 5.375
     - 7.6 %
     - 3.4 %
   * - slow_hot
     - 4.446
     - 5.320
     - 7.4 %
     - 2.3 %
   * - fast_cold
     - 4.433
     - 5.428
     - 7.6 %
     - 4.4 %

Taken as capacitance per side at L = 0.991 nH, the largest total
capacitance at slow_hot is 1.293 pF and the smallest at fast_cold is
0.867 pF, a ratio of 1.490 against the 1.174 that 4.8 to 5.2 GHz needs
and the 1.271 that it needs with 2 % margin on each edge.

With L at the Greenhouse estimate (5.2 % below Mohan, doc/spiral.md
section 6.3) fmin rises to 4.568 GHz at most, and with L 10 % below
Mohan to 4.687 GHz, so the low edge holds in both. The high edge at
slow_hot has the least margin, 2.3 %, and the capacitance of the
oscillating npn13G2 pair and of the drawn wiring will eat into it. The
fixed MIM is the first thing to trade once the osc bench and the
extracted layout move the edges.

2.5 Tank Q
----------

The tank bench gives Q as f0 over the 3 dB bandwidth of the
differential impedance, at the VTUNE whose f0 lies nearest 5 GHz. The
table below sets it beside the hand calculation 1/Q = 1/Q_L + 1/Q_C, in
which Q_L is the spiral's Q (Y11 of the pi model with LB grounded, at
f0 and the corner's parameters) and 1/Q_C is the bank's share of the
side's capacitance, C_bank omega^2 L with L = 0.991 nH, over the bank's
Q at the same VTUNE.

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
   * - tt
     - 0.4
     - 4.816
     - 13.23
     - 16.85
     - 666.2, 30.2
     - 12.60
     - 1.050
   * - slow_hot
     - 0.4
     - 4.960
     - 10.61
     - 12.00
     - 568.4, 34.7
     - 10.09
     - 1.051
   * - fast_cold
     - 0.5
     - 4.990
     - 16.89
     - 24.29
     - 626.8, 29.6
     - 16.19
     - 1.043

The two agree within 5.1 %, inside the 10 % that the check allows. The
lowest tank Q over the tuning range is 9.69 at slow_hot and VTUNE 0,
where the bank is largest and its gate resistance costs most. The
specification asks for 8 at 5 GHz, so slow_hot holds 33 % margin at the
point that the tank bench measures and 21 % at the worst point, more
than the 10 % below which a remedy would be named. Note that the bench
steps VTUNE by 0.1 V, so its f0 lies up to 184 MHz from 5 GHz, where Q
moves by about 5 % from one step to the next.
