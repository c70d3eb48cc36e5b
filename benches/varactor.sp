Varactor characterisation at 5 GHz
* =====================================================================
*  varactor.sp : varactor C and Q against VTUNE
* =====================================================================
* Single fingers of the RF MOS candidates in both model forms, with the
* gate on a tank node at VDD and source and drain on VTUNE, the kit's
* S-Varicap with its well at VSS and AC-coupled gates, and the chosen
* bank of one tank side (cell varactor), whose gates are AC coupled
* and held at 0.7 VDD. benches/varactor_post.tcl reads
* the point lines from the log.

.param vtune=0
.param swing=0.25
.param bias={0.7*vdd}

* supplies
Vtune  vt    0  dc {vtune}
Vbias  vb    0  dc {bias}

* chosen bank
Vbank  bank  0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
Xbank  bank  vt vb 0 varactor

* thin oxide, RF form
Vlv1   lv1   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMlv1  vt    lv1 vt 0 sg13_lv_nmos w=2u  l=0.13u ng=1 m=1 rfmode=1
Vlv2   lv2   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMlv2  vt    lv2 vt 0 sg13_lv_nmos w=4u  l=0.13u ng=1 m=1 rfmode=1
Vlv3   lv3   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMlv3  vt    lv3 vt 0 sg13_lv_nmos w=8u  l=0.13u ng=1 m=1 rfmode=1
Vlv4   lv4   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMlv4  vt    lv4 vt 0 sg13_lv_nmos w=8u  l=0.18u ng=1 m=1 rfmode=1
Vlv5   lv5   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMlv5  vt    lv5 vt 0 sg13_lv_nmos w=8u  l=0.25u ng=1 m=1 rfmode=1

* thin oxide, plain form of the same fingers
Vlq1   lq1   0  dc {vdd} ac 1
XMlq1  vt    lq1 vt 0 sg13_lv_nmos w=2u  l=0.13u ng=1 m=1 rfmode=0
Vlq2   lq2   0  dc {vdd} ac 1
XMlq2  vt    lq2 vt 0 sg13_lv_nmos w=4u  l=0.13u ng=1 m=1 rfmode=0
Vlq3   lq3   0  dc {vdd} ac 1
XMlq3  vt    lq3 vt 0 sg13_lv_nmos w=8u  l=0.13u ng=1 m=1 rfmode=0
Vlq4   lq4   0  dc {vdd} ac 1
XMlq4  vt    lq4 vt 0 sg13_lv_nmos w=8u  l=0.18u ng=1 m=1 rfmode=0
Vlq5   lq5   0  dc {vdd} ac 1
XMlq5  vt    lq5 vt 0 sg13_lv_nmos w=8u  l=0.25u ng=1 m=1 rfmode=0

* thick oxide, RF form
Vhv1   hv1   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMhv1  vt    hv1 vt 0 sg13_hv_nmos w=8u  l=0.45u ng=1 m=1 rfmode=1
Vhv2   hv2   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMhv2  vt    hv2 vt 0 sg13_hv_nmos w=8u  l=0.6u  ng=1 m=1 rfmode=1
Vhv3   hv3   0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XMhv3  vt    hv3 vt 0 sg13_hv_nmos w=8u  l=0.8u  ng=1 m=1 rfmode=1

* thick oxide, plain form
Vhq1   hq1   0  dc {vdd} ac 1
XMhq1  vt    hq1 vt 0 sg13_hv_nmos w=8u  l=0.45u ng=1 m=1 rfmode=0
Vhq2   hq2   0  dc {vdd} ac 1
XMhq2  vt    hq2 vt 0 sg13_hv_nmos w=8u  l=0.6u  ng=1 m=1 rfmode=0
Vhq3   hq3   0  dc {vdd} ac 1
XMhq3  vt    hq3 vt 0 sg13_hv_nmos w=8u  l=0.8u  ng=1 m=1 rfmode=0

* S-Varicap, well on VSS, gates AC coupled and biased from VTUNE
Vsv    sv    0  dc {vdd} ac 1 sin({vdd} {swing} 5e9)
XCsv   sv    svg cap_cmim w=40u l=40u
XRsv   svg   vt  0 rhigh w=0.5u l=7.5u b=0
XSsv   svg   0   svg 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=1

.control
set num_threads=1
let omega = 2*pi*5e9
let points = 13

* names for the report
echo "candidate bank varactor cell of vco/varactor.spice, AC coupled, gates at 0.7 VDD"
echo "candidate lv1 sg13_lv_nmos rfmode=1, 2 by 0.13 um"
echo "candidate lv2 sg13_lv_nmos rfmode=1, 4 by 0.13 um"
echo "candidate lv3 sg13_lv_nmos rfmode=1, 8 by 0.13 um"
echo "candidate lv4 sg13_lv_nmos rfmode=1, 8 by 0.18 um"
echo "candidate lv5 sg13_lv_nmos rfmode=1, 8 by 0.25 um"
echo "candidate lq1 sg13_lv_nmos rfmode=0, 2 by 0.13 um"
echo "candidate lq2 sg13_lv_nmos rfmode=0, 4 by 0.13 um"
echo "candidate lq3 sg13_lv_nmos rfmode=0, 8 by 0.13 um"
echo "candidate lq4 sg13_lv_nmos rfmode=0, 8 by 0.18 um"
echo "candidate lq5 sg13_lv_nmos rfmode=0, 8 by 0.25 um"
echo "candidate hv1 sg13_hv_nmos rfmode=1, 8 by 0.45 um"
echo "candidate hv2 sg13_hv_nmos rfmode=1, 8 by 0.6 um"
echo "candidate hv3 sg13_hv_nmos rfmode=1, 8 by 0.8 um"
echo "candidate hq1 sg13_hv_nmos rfmode=0, 8 by 0.45 um"
echo "candidate hq2 sg13_hv_nmos rfmode=0, 8 by 0.6 um"
echo "candidate hq3 sg13_hv_nmos rfmode=0, 8 by 0.8 um"
echo "candidate sv sg13_hv_svaricap, 9.74 by 0.8 um, Nx 1, well on VSS"

* C and Q against VTUNE
let step = 0
while step < points
  let volts = step*0.1
  alterparam vtune = $&volts
  reset
  ac lin 1 5e9 5e9
  foreach name bank lv1 lv2 lv3 lv4 lv5 lq1 lq2 lq3 lq4 lq5 hv1 hv2 hv3 hq1 hq2 hq3 sv
    let admittance = -i(v$name)
    let farad = imag(admittance)/omega
    let quality = imag(admittance)/real(admittance)
    echo "point $name $&volts $&farad $&quality"
  end
  destroy all
  let step = step + 1
end

* peak oxide voltage at the planned swing, and a transient that must
* complete at VTUNE 1.2 V
foreach volts 0 1.2
  alterparam vtune = $volts
  reset
  tran 1p 2n 0
  let oxide = v(xbank.g) - v(vt)
  let peak = vecmax(abs(oxide))
  echo "oxide bank $volts $&peak"
  foreach name lv1 lv2 lv3 lv4 lv5 hv1 hv2 hv3
    let oxide = v($name) - v(vt)
    let peak = vecmax(abs(oxide))
    echo "oxide $name $volts $&peak"
  end
  let peak = vecmax(abs(v(svg)))
  echo "oxide sv $volts $&peak"
  destroy all
end
.endc
.end
