integrator common-mode loop, phase margin by Blackman's impedance method
* The cmfb loop closes inside the integrator, so it is not broken in series. A 1 F capacitor from the
* cmfb node to ground kills it for ac in the open copies and keeps the dc point, and T = Zopen/Zclosed - 1.
* Same mode leaves ugb_rc idle, opposite mode loads it. The smaller margin is reported.

vdd vdd 0 {vdd}
ven en 0 {vdd}
ib vdd nbias 5u
xnb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u

* both ramp switches on, so ipwm splits evenly at the operating point as it does on average
vph ph 0 0
vbal half 0 {vdd/2}

.subckt pair2 vdd nbias en ph half ipa ina ipb inb
* differential dc hold, open for ac
ex ex 0 vol='v(ipa)+v(ipb)-v(ina)-v(inb)'
rx ex exf 1
cx exf 0 1
bvp vgp 0 v=0.35+0.25*v(exf)
bvn vgn 0 v=0.35-0.25*v(exf)
xia vdd 0 vgp vgn ipa ina nbias en integrator
xib vdd 0 vgp vgn ipb inb nbias en integrator
xra vdd 0 ph ph ipa ina nbias pwm_ramp
xrb vdd 0 ph ph ipb inb nbias pwm_ramp
xua ipa inb 0 ugb_rc
xub ipb ina 0 ugb_rc
* each balance sees its own drives on its star, so it rests at its reference as a load
xba vdd 0 half half starpa starna ipa ina bcm nbias en phase_balance
xbb vdd 0 half half starpb starnb ipb inb bcm nbias en phase_balance
* slicer inputs
cspa ipa 0 20f
csna ina 0 20f
cspb ipb 0 20f
csnb inb 0 20f
.ends

* same mode, closed and open
xsc vdd nbias en ph half sc_pa sc_na sc_pb sc_nb pair2
isc1 0 sc_pa dc 0 ac 1
isc2 0 sc_na dc 0 ac 1
isc3 0 sc_pb dc 0 ac 1
isc4 0 sc_nb dc 0 ac 1
xso vdd nbias en ph half so_pa so_na so_pb so_nb pair2
iso1 0 so_pa dc 0 ac 1
iso2 0 so_na dc 0 ac 1
iso3 0 so_pb dc 0 ac 1
iso4 0 so_nb dc 0 ac 1
cko1 xso.xia.cmfb 0 1
cko2 xso.xib.cmfb 0 1

* opposite mode, closed and open
xoc vdd nbias en ph half oc_pa oc_na oc_pb oc_nb pair2
ioc1 0 oc_pa dc 0 ac 1
ioc2 0 oc_na dc 0 ac 1
ioc3 oc_pb 0 dc 0 ac 1
ioc4 oc_nb 0 dc 0 ac 1
xoo vdd nbias en ph half oo_pa oo_na oo_pb oo_nb pair2
ioo1 0 oo_pa dc 0 ac 1
ioo2 0 oo_na dc 0 ac 1
ioo3 oo_pb 0 dc 0 ac 1
ioo4 oo_nb 0 dc 0 ac 1
cko3 xoo.xia.cmfb 0 1
cko4 xoo.xib.cmfb 0 1

.control
ac dec 50 1e3 3e9
let tsame = (v(so_pa)+v(so_na))/(v(sc_pa)+v(sc_na)) - 1
let topp = (v(oo_pa)+v(oo_na))/(v(oc_pa)+v(oc_na)) - 1
let msame = abs(tsame)
let mopp = abs(topp)
let psame = 180/pi*cph(tsame)
let popp = 180/pi*cph(topp)
let lowsame = msame[0]
let lowopp = mopp[0]
meas ac fsame when msame=1 fall=last
meas ac fopp when mopp=1 fall=last
meas ac phsame find psame when msame=1 fall=last
meas ac phopp find popp when mopp=1 fall=last
if lowsame < 1 or lowopp < 1
  echo "loop gain below one at low frequency"
  quit 1
end
if length(fsame) = 0 or length(fopp) = 0 or length(phsame) = 0 or length(phopp) = 0
  echo "crossover not found"
  quit 1
end
let pmsame = 180 + phsame
let pmopp = 180 + phopp
let pm = pmsame
if pmopp < pmsame
  let pm = pmopp
end
echo "crossover_same_hz = $&fsame"
echo "crossover_opposite_hz = $&fopp"
echo "margin_same_deg = $&pmsame"
echo "margin_opposite_deg = $&pmopp"
echo "phase_margin_deg = $&pm"
quit 0
.endc
.end
