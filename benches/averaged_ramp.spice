* averaged ramp of the static benches: every ramp switch off and half of a replica's source
* current into each ramp node. Held still, a unit's net output conductance is negative (its cross
* pairs win), while the clocked unit sweeps its sinks and loads across the ramp. The including deck
* therefore puts gswing between the ramp nodes of each unit, which trades the unit's static slope
* for its slope across the ramp (doc/notes.rst, Averaged balance plant).
.param cramp=275f clock=100meg

* source current: the replica steers it into heldp, so the difference of the two holding
* currents is the source's whatever the sinks draw
vheldp heldp 0 0.37
vheldn heldn 0 0.37
xreplica vdd 0 vdd 0 heldp heldn nbias pwm_ramp
bipwm ipwm 0 v = max(i(vheldp) - i(vheldn), 0)
vsteered steered 0 {vdd}

* pwm gain of the drawn unit, 4 vdd cramp / (ipwm period), with cramp the effective capacitance of
* a drawn ramp node with its xrc route; the differential ramp spans plus and minus vdd / kpwm.
* 1 uA stands in for ipwm while the bias is off.
bkpwm kpwm 0 v = 4 * {vdd} * {cramp} * {clock} / max(v(ipwm), 1u)
bspan span 0 v = max(v(ipwm), 1u) / (4 * {cramp} * {clock})

* unit replicas with their outputs held apart, across the ramp and by 10 mV either way
vvreplica vreplica 0 0.35
xslopeA vdd 0 vreplica vreplica pa na nbias en integrator
xslopeB vdd 0 vreplica vreplica pb nb nbias en integrator
xslopeC vdd 0 vreplica vreplica pc nc nbias en integrator
xslopeD vdd 0 vreplica vreplica pd nd nbias en integrator
xrampA vdd 0 steered steered pa na nbias pwm_ramp
xrampB vdd 0 steered steered pb nb nbias pwm_ramp
xrampC vdd 0 steered steered pc nc nbias pwm_ramp
xrampD vdd 0 steered steered pd nd nbias pwm_ramp
bsourcepA vdd pa i = v(ipwm) / 2
bsourcenA vdd na i = v(ipwm) / 2
bsourcepB vdd pb i = v(ipwm) / 2
bsourcenB vdd nb i = v(ipwm) / 2
bsourcepC vdd pc i = v(ipwm) / 2
bsourcenC vdd nc i = v(ipwm) / 2
bsourcepD vdd pd i = v(ipwm) / 2
bsourcenD vdd nd i = v(ipwm) / 2
vholdA pa ha 0
vholdB pb hb 0
vholdC pc hc 0
vholdD pd hd 0
bapartA ha na v = v(span)
bapartB hb nb v = -v(span)
bapartC hc nc v = 10m
bapartD hd nd v = -10m

* slope across the ramp less the static slope, kept within 0 to 10 uS while the bias starts
bgswing gswing 0 v = min(max((i(vholdB) - i(vholdA)) / (2 * v(span)) - (i(vholdD) - i(vholdC)) / 20m, 0), 10u)
