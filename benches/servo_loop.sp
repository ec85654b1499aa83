virtual-ground common-mode servo loop gain by voltage injection

* The servo port is a pmos gate and a long sink drain, far above the 10 kohm
* of the network at the virtual ground, so the voltage loop gain across the
* injection equals the servo's return ratio within a few percent.

.subckt servo_context vdd g0 g1 vgp vgn
ii vdd ibias dc 10u
vcm vcmsrc 0 0.35
rcm vcmsrc vcm 50
vip inps 0 0.35
vin inns 0 0.35
rip inps inp 50
rin inns inn 50
vsum sumsrc 0 {vdd/2}
* four class_d routs in parallel
rsp sumsrc sump 1k
rsn sumsrc sumn 1k
* integrator input pairs
cgp vgp 0 0.2p
cgn vgn 0 0.2p
xbias vdd 0 ibias vdd nbias bias
xnet vdd 0 inp inn vgp vgn sump sumn g0 g1 gain_network
xservo vdd 0 vgps vgns vcm nbias vdd vcm_servo
* injection in common mode
vinjp vgps vgp dc 0 ac 1
vinjn vgns vgn dc 0 ac 1
.ends

vdd vdd 0 {vdd}
vlow low 0 0
x0db vdd low low vgp0 vgn0 servo_context
x6db vdd vdd low vgp6 vgn6 servo_context
x12db vdd low vdd vgp12 vgn12 servo_context

.control
set num_threads=1
ac dec 100 1e3 1e10
let worst = 1000
foreach gain 0 6 12
  let loop = -v(vgp{$gain})/v(x{$gain}db.vgps)
  let loopdb = db(loop)
  let loopdeg = 180/pi*cph(loop)
  let fc = -1
  meas ac fc when loopdb=0 fall=1
  if fc < 0
    echo "no unity-gain crossover at the $gain dB setting"
    quit 1
  end
  meas ac phase find loopdeg at=fc
  meas ac dcgain find loopdb at=1e3
  let margin = 180+phase
  let fmhz = fc/1e6
  echo "$gain dB setting: crossover $&fmhz MHz, margin $&margin deg, dc loop gain $&dcgain dB"
  if margin < worst
    let worst = margin
  end
end
echo "phase_margin_deg = $&worst"
.endc
.end
