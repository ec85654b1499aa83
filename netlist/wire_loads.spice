* estimated capacitance of the long routes of the core, at 0.15 ff/um over substrate; kept out of
* phase_unit so that lvs of the drawn unit never reads it
.subckt wire_loads vss vgp vgn sump sumn intp0 intn0 intp1 intn1 intp2 intn2 intp3 intn3 starp starn bcm

* virtual ground, spine past four phase units and the servo to the gain switches, 350 um
cvgp vgp vss 52f
cvgn vgn vss 52f

* summing nodes, eight routs, rf and the post filters, 400 um
csump sump vss 60f
csumn sumn vss 60f

* ramp nodes inside a phase unit, integrator to slicer, ramp and balance, 80 um
cintp0 intp0 vss 12f
cintp1 intp1 vss 12f
cintp2 intp2 vss 12f
cintp3 intp3 vss 12f

* intn k+2 also carries the xrc route from the ugb_rc of phase k, 80 um plus 150 um
cintn0 intn0 vss 35f
cintn1 intn1 vss 35f
cintn2 intn2 vss 35f
cintn3 intn3 vss 35f

* balance star and common-mode nets, joining the four phase units, 300 um; each drive runs
* only from its class-d to its own balance inside the unit and is left to the extraction
cstarp starp vss 45f
cstarn starn vss 45f
cbcm bcm vss 45f
.ends wire_loads
