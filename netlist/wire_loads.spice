* estimated capacitance of the long routes of the core between the phase units, at 0.15 ff/um
* over substrate; the wiring inside a phase unit is in its extraction. kept out of phase_unit so
* that lvs of the drawn unit never reads it
.subckt wire_loads vss vgp vgn sump sumn intp0 intn0 intp1 intn1 intp2 intn2 intp3 intn3 starp starn bcm

* virtual ground, spine past four phase units and the servo to the gain switches, 350 um
cvgp vgp vss 52f
cvgn vgn vss 52f

* summing nodes, eight routs, rf and the post filters, 400 um
csump sump vss 60f
csumn sumn vss 60f

* intp k has no route outside its unit; intn k+2 takes the xrc route of phase k
xroute0 intn0 vss xrc_route
xroute1 intn1 vss xrc_route
xroute2 intn2 vss xrc_route
xroute3 intn3 vss xrc_route

* balance star and common-mode nets, joining the four phase units, 300 um; each drive runs
* only from its class-d to its own balance inside the unit and is left to the extraction
cstarp starp vss 45f
cstarn starn vss 45f
cbcm bcm vss 45f
.ends wire_loads

* from the xrc port of phase k to the intn port of phase k+2 placed beside it, 150 um
.subckt xrc_route intn vss
croute intn vss 22.5f
.ends xrc_route

* ramp-node wiring inside the drawn phase unit (layout/net_caps.py on its reduced extraction), for
* the benches that run the leaf schematics in place of the extracted unit. xrc is the ugb_rc end
* that lands on intn of phase k+2. Couplings to nets that hold still during a ramp go to vss.
.subckt unit_wiring intp intn xrc vss
cintp intp vss 75.3f
cintn intn vss 59.6f
cpair intp intn 18.0f
cxrc xrc vss 11.3f
.ends unit_wiring
