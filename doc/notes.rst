Design notes
============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix.
Figures name the deck or bench run that gave them. A hand-run block deck is a short ngspice
deck of one or two cells at one corner, run while the cell was designed and not kept in the
project; its figures are first-cut records, not sign-off figures.

Bias
----

nbias current 12 % high
   The first 2u/1u copy of the bench current sat at 0.62 V of drain against 0.36 V on its
   diode, so channel-length modulation put 5.6 uA into the nbias diode at typical. Copies of
   2u/4u in strong inversion and l=2u on the PMOS mirror bring it to 4.99 to 5.44 uA over the
   corners (hand-run block deck of the bias).

Duplicate device name
   The enable switch and the enable inverter's transistor shared a name, and ngspice stopped
   with "device already exists". The switch was renamed.

Post filter
-----------

1 kohm and 3 pF sections cost too much at 5 MHz
   With the 1 pF sampling load behind the pin, two 1 kohm and 3 pF sections lose 0.41 dB at
   5 MHz at typical and about 0.6 dB at the slow corners (hand-run block deck of the filter
   with its load), over the 0.3 dB that the bandwidth
   budget gives the filter. A passive ladder cannot hold both 0.3 dB and 40 dB at 400 MHz
   from the wcs to the bcs corner, so the filter was resized (600 ohm and 4 pF, then 1.5 kohm
   and 1.5 pF). It loses at most 0.29 dB at 5 MHz and cuts the ripple of a 1 kohm source by
   41.5 dB or more, but only 32.6 to 38 dB measured from its own input.

Virtual-ground servo
--------------------

Longer mirrors cost phase margin
   l=2u mirrors in the servo amplifier added 2 dB of loop gain but cut the phase margin to
   55 degrees at typical and 48.9 degrees at fast_cold (servo_loop deck, hand-run). The
   mirrors went back to l=1u.

A dc input held at 12 dB stopped the simulator at the vcm pin
   The dc_hold deck cut to 3 us (100 mV at 12 dB, typical, schematic unit, `signoff sim` of a
   copy of records/long.toml) stopped at 2.4875 us with "timestep too small, trouble with node
   vcm", as a review run had at 2.49 us. Over the run vcm moved by only 4 uV, but the pin
   carried the gate charge of the four sense-pair devices behind 50 ohm, a time constant
   near 2 ps, and the sense pairs' tails move with the ripple on vgp and vgn. 352 steps fell
   under 1 ps before the run stopped at a ph3 edge. The rppd warnings of vmax came from the
   operating point's first iterations and did not recur. The reference side of both sense
   pairs now sits behind 10 kohm and 0.5 pF (vcm_servo RF, CF), which also keeps their
   kickback off the shared reference line. The same 3 us run then finished (1,494 s of analysis beside seven other runs), and tone12 at
   typical read 12.016 dB and -50.33 dBc against 12.016 dB and -50.24 dBc without the
   filter, and servo_loop at typical 69.3 deg.

Slicer and class-D driver
-------------------------

Tails 25 % high
   6u fingers against the 2u nbias diode ran the tails at 75 uA instead of 60 uA, because the
   threshold depends on finger width (hand-run block deck at typical). Every mirror now uses
   2u fingers.

Pair-2 tail in triode at slow_cold
   An l=0.13u pair behind a 0.3 V load drop left the tail 0.03 V of margin. Load drops of
   0.2 V and an l=0.3u first pair give 0.10 V or more (headroom bench at slow_cold).

Follower source in triode at slow_cold
   A 20u/0.13u follower at 15 uA shifted the input by 0.485 V and left its current source
   0.075 V of margin. A 40u/0.2u follower at 10 uA shifts by 0.435 V and leaves 0.13 V
   (headroom bench at slow_cold).

Slow recovery of cross-coupled loads
   Cross-coupled PMOS loads in the third pair parked the off side at vdd and cost about
   400 ps on recovery (hand-run block deck). They were removed, and 5 uA bleed sinks keep both
   load diodes on.

Enable gating in the signal path
   A NAND gate and two inverters behind the third pair added about 190 ps (hand-run block
   deck). The enable now
   acts on the mirrors, and each output is one inverter from the opposite node.

Integrator, ramp and phase balance
----------------------------------

Integrator gain 33 dB on its own
   NMOS loads at a drain of about 0.37 V have an output conductance of about 0.27 uS per uA,
   nearly whatever their length. A cross-coupled PMOS pair with a long-L tail that tracks the
   bias cancels part of it, which gives 41 dB for the integrator alone
   (hand-run block deck at typical).

Cross pair over-cancelled at fast_cold
   With a wider cross-pair tail the net output conductance of the integrator alone went
   negative at typical, slow_cold and fast_cold, which would latch the offset bench. The
   0.9u/6u tail leaves 23 to 34 % of the conductance uncancelled at every corner (hand-run
   block decks).

No place to break the CMFB loop
   The first CMFB injected straight into the outputs, so the loop could not be opened for its
   phase margin. The CMFB now works through a mirror node (cmfb), which the bench breaks with
   a large capacitor to ground.

Static ramp state upset the operating point
   With one ramp switch on at the operating point, 15 uA was steered into one node against a
   10 uA tail. Both switches are on at the operating point, which is the ramp's average.

Integrator gain fell to about 18 dB in circuit
   The first ramp sinks (about 8 uA at l=1u, 0.5 uS per uA) and the switched ramp source
   loaded intp and intn, and the cross pair, switched by the 0.4 V differential ramp, cancelled
   little in operation. The amplifier's 12 dB gain read 11.47 dB at 1 MHz (signoff sim of
   tone12 at typical, on the earlier cells). The integrating capacitors were removed and ugb_rc grown to take their place, so
   the ramp needs 6.2 uA instead of 15 uA. The ramp sinks are now 3.1 uA at l=10u, the ramp
   switches act as cascodes of the source, and the cross pair's gates are low-passed near
   2 MHz so that the ramp no longer switches it. The in-circuit gain is 35.7 to 38.2 dB over
   the corners (hand-run clocked deck of two phase units), still short of the 40 dB of the
   plan.

Linearised AC read the gain low
   With both ramp switches on, an AC analysis gave 16.6 dB where the clocked transient gave
   23.9 dB (hand-run block decks at typical), since the switch conductance sits on an
   AC-grounded steering node. In-circuit gain
   is taken from clocked transients.

A plain balance transconductor has too little DC gain
   Without ugb_rc loading a phase's integrator output sees only about 0.18 pF, so a balance
   transconductor large enough for a 0.05 duty spread crosses far too high. The balance has a
   proportional path and an integrating path, so its DC gain is high while the crossover stays
   near 6 MHz by design; the crossover was not measured in AC.

Duty measured on a grid hid the balance step
   The first duty measurement counted samples of a 400-point grid per period, a resolution of
   0.0025, coarser than the 0.003 kick of the 0.1 ns clock step in enable_step. Duties are now
   integrated between interpolated crossings.

Headroom bench without a balance loop
   With its drives held at vdd/2 the balance's integrating node had no operating point and
   ran to a rail, which showed an output tail in triode that operation never sees. The
   headroom bench forms each drive's average from the integrator outputs, so the balance loop
   closes at the operating point.

Whole-circuit runs
------------------

Gains bench timed out
   The 3.9 us gains run took more than the 30 minutes that a run gets by default (signoff sim
   of gains at typical, beside five other runs), at about 9 CPU minutes per simulated
   microsecond. The whole-circuit benches now set their own time-outs.

Start-up read against a level still moving
   enable_step took each common mode's final value from the last 5 % of its record before the
   input step at 1.05 us, and failed any start-up slower than 0.96 us. On the schematic unit at
   slow_hot the integrator common modes read settled at 0.94 us while they still fell from 478
   to 448 mV by 2 us (signoff sim of a copy of enable_step with more nodes saved, cells of
   commit d6b831d). The deck's own operating point with en high is no reference, because it
   holds the clocks still and put both outputs at 1.04 V. Each common mode is now judged
   against its own mean from 2 us after enable to the end of the record, and a level that moves
   by more than a quarter of its band over that window has not settled. The same record then
   reads 1.25 us. The 200 mV step moves the integrator common modes by up to 11 mV and the kick
   moves phase 1 by up to 8 mV, each for about 50 ns (extracted unit at slow_hot and
   fast_cold), so the integrator common modes skip 0.1 us after each. The duties are judged
   against their mean up to the kick and must hold their band for ten periods before it. A
   figure that does not settle reads 3.15 us, the whole record after enable, and the bench
   keeps its 3.2 us.

power_up read on a moving output
   power_up averaged its held output from 0.9 to 1.18 us whether or not it had settled, and
   read 51.6 mV at slow_hot while the output moved by -146.7 mV over that window (schematic
   unit, cells of commit d6b831d). The drift between the first and last quarters of the window
   is now printed as held_drift_mv, which the power_up_drift row holds to 1 mV. No window
   inside the bench's 1.2 us meets it. A 6 us copy of power_up at slow_hot on the
   schematic unit with the ramp kick below (commit 1802347) shows why: the balance integrating
   nodes fall from between +3 and +7 mV at 0.8 us to between -7 and -4 mV with a time constant
   of about 1.3 us, and the held output follows from +0.2 mV at 1.0 us to
   -11.9 mV, within 0.3 mV of that from 5 us on. Of the settled error, -5.8 mV is at the pins,
   the 400 MHz residue at the sampling instant adds -2.6 mV and the sampling switch -3.4 mV. On
   the extracted unit the held output moved by -2.0, -7.5, -4.8 and -1.2 mV over the window at
   typical, slow_hot, slow_cold and fast_cold, with mean errors of -8.1, +1.8, +2.2 and
   -14.0 mV (signoff sim of power_up, commit 1802347). This is open.
   A 20 us hold at typical on the extracted unit (`make dc_hold`, commit e829291) settles at
   -11.8 mV from the network gain with -0.007 mV of drift over its last 10 us, with the
   balance integrating nodes 2.8 to 3.3 mV under their reference. The settled error is
   therefore outside the row's 10 mV at typical as well, and a longer power_up would read it
   as a miss. This run was not split into its parts; the 6 us run above split a settled error
   of the same size into the pins, the residue at the sampling instant and the sampling switch.

power_up stopped on the extracted unit
   The deck saved the balance integrating nodes inside each phase unit, which the extracted
   unit does not name, and ngspice stopped with "no such vector". The deck now saves the clock
   and the held outputs only.

Phase balance against a star
----------------------------

Balance crossover near 0.1 MHz
   The first star balance assumed that the integrator outputs look like 0.18 pF alone. They
   measure about 270 kohm at DC, with a pole near 0.6 MHz and a shelf near 60 kohm above
   4 MHz, so both balance modes crossed near 0.1 MHz (balance_loop, hand-run at typical). The
   proportional gain was raised and the output degeneration cut, which puts the modes at 0.2 to
   1.9 MHz with 93 degrees or more over the corners.

Mean of the integrating nodes 28 mV off
   A common-mode tail of l=5u against integrating tails of l=20u moved the mean of the four
   integrating nodes 28 mV from its reference (balance_dc at typical). The tails now have one
   geometry.

Balance output pair out of range under mismatch
   With 0.5 uA tails and 200 kohm degeneration, 40 samples at slow_hot left a share of 0.148 in
   one device, a node margin of -0.046 V and a mean move of 4 mV (balance_dc). The output pairs
   now run 1 uA with 25 kohm.

Mean 6 to 13 mV low at the corners
   Channel-length modulation of l=4u mirrors and sinks held the mean below its reference, and
   balance_start failed at fast_cold. The mirror and the common-mode sinks are l=12u with unit
   ratios, and the sink is 0.93 of the mirror's width to cancel the drain-voltage difference.

Supply ramp left the balance 22 mV off
   With en tied high the enable reset never acted, and the slow common-mode loop (16 to 45 kHz)
   let the four integrating nodes collect 22 mV during the supply ramp, so power_up read
   +12 mV of error at typical. A reset released when nbias rose did not help, since its node
   could not follow the ramp. The reset node now follows vdd through 0.3 pF, is pulled down by
   an nbias copy about 0.5 us after nbias rises, and precharges the mirror and the common-mode
   diode. power_up then read -5.9 mV at typical on the cells before the ramp changes below.

Common-mode loop at 16 to 45 kHz
   The mirror passed only a quarter of the tail current to the common-mode sink, which set the
   common-mode gain at a third of the integrating gain, and the loop crossed at 16 to 45 kHz
   (balance_loop). The mean of the four nodes then moved 3.2 to 5.9 mV between zero and full
   scale under mismatch (balance_dc, 40 samples). The mirror and its precharge switch were
   removed, so the integrating pairs drain to vss and the common-mode sink carries their whole
   standing current, and the tails were raised to about 90 nA. The loop now crosses at 0.10 to
   0.17 MHz and the mean moves 1.23 mV at most over 40 samples at every corner.

Release kick at fast_cold
   The mirror and bcm nodes were precharged to qc, which is not their natural level, and
   settled for about 0.3 us after the release while the integrating node took up a -14 mV
   error (balance_start from vss, 1.60 us at fast_cold). Both precharge switches went with the
   mirror, and the start now takes 0 us from vss and at most 0.37 us from vdd at the locked
   corners and 0.33 us at the crossed ones.

Local reference and reverse conduction at release
   A 0.4u/1u reference sink put one phase's tails 19 % high in a mismatch sample, and the reset
   released before pbias had settled, so the node drained into vss through the tails' devices.
   The reference is now 4u/6u under an 8u/2u diode at 3.6 uA, which also settles pbias by about
   0.38 us.

Common-mode sense pair compressed
   A phase that needs a large correction drove its integrating node beyond the weak-inversion
   range of the output pair, about 70 mV, and the mean moved with it. The output pairs run
   2 uA with 6 kohm of degeneration, which keeps the node swings small. Wider output devices
   (8u/1u) coupled -40 to -100 mV into the integrating node through their gates during
   start-up, so they stay 2u/1u, and a sink that left saturation at slow_hot under mismatch
   gets a higher qc from a 5u/1u device.

Balance output tails out of saturation
   The output tails keep -0.001 V at slow_cold (headroom). The hold level comes from the xm19
   diode, which spreads by about 0.17 V from slow_cold to ff at 85 C, so it cannot be low
   enough for the tails at one end and high enough for xm25 at the other, and the margin must
   come from the pair and the tails. A balance with its output pair at 8u/0.25u (the same
   2 um2 of gate, in weak inversion), 12 kohm of degeneration (the pair's doubled
   transconductance lowered the apart margin to 68 degrees at slow_cold with 6 kohm, and
   40 kohm failed the mean move under mismatch), pbias at half its current density, a 0.6 pF
   reset capacitor and the common-mode tail at 3.3u kept every balance device at 0.109 V or
   more and read 0.0265 V of hold range at the crossed fast-hot corner (hand runs of commit
   127e6c8). With the present integrator it read balance_mean_move 0.54 to 0.85 mV over
   40 samples, but balance_ringing 38.3 % at slow_cold (enable_step; 10.8 % at fast_cold), with the
   kick's return undershooting in the second block of eight periods, and power_up -14.6, 15.5 and 74.0 mV at fast_cold, slow_cold and slow_hot, since the tails now
   deliver their whole current into the integrator outputs while these come down after the
   supply ramp. It was not kept. Wide single-finger PMOS devices read a
   higher source-gate voltage than narrower ones at ss and 0 C in the kit's model (32u/2u with
   ng=1 544 mV against 499 mV for 16u/2u at 4 uA), so wide devices are split into fingers.

Slow integrator start after a supply ramp at slow_hot
   power_up read 50.9 mV of error at slow_hot (recorded run of commit ab049ba), with the held
   output still moving by -145 mV over its window, while the other corners read -9.7 to
   5.5 mV. The integrator outputs stood near vdd until about 0.8 us. The widened loads were
   suspected first, but loads back at 4u and 2.4u still read 11.2 mV. A run with more nodes
   saved showed nload settled by 0.65 us while nsink, the gate of the ramp sinks, stood at
   0.04 V at 0.4 us and 0.28 V at 0.8 us, so the ramp source ran without its sinks. The
   40u/20u sinks and their diode put about 2,400 um2 of gate on nsink, charged from 8.6 uA.
   Sinks of 40u/10u, with a sink reference at 5.7u (the sinks then carry 0.83 of ipwm/2 and
   the integrator outputs stand about 40 mV higher), a cmfb sense pair at 24u/0.5u with its
   reference at 8u/0.5u, cmfb sinks at 10u/8u and a 26.94u/2u ramp source gave power_up -7.4
   to 5.7 mV at every corner, every integrator and ramp device 0.103 V of headroom or more,
   and kpwm 5.027 to 6.90 over every corner and crossing (hand runs of commit 3f99258), at an
   integrator gain of 29.35 dB at slow_hot against 33.27 dB and gain_12db 11.80 dB there.
   With the present balance these cells read balance_ringing 6.4 % at slow_cold, but the
   higher integrator outputs moved balance_mean_move to 5.0 to 5.7 mV over 40 samples, and
   with the balance of the previous entry to 2.4 to 2.7 mV while balance_ringing read 29.4 %
   at slow_cold (enable_step; a 1.5 or 2 pF integrating capacitor
   gave 27.9 and 26.3 %, and 18 or 24 kohm of degeneration failed the mean move at 3.5 and
   4.6 mV). Neither was kept, and power_up_error stays open at slow_hot.

Integrator and ramp headroom
   Wider NMOS devices on the low ramp node give no headroom by themselves, since the cmfb sets
   that node's level and it falls about as far as vdsat does. The level is set by the share of
   ipwm/2 that the ramp sinks carry (the rest goes through the cmfb sinks), and the cmfb tails'
   margin is the level less vgp, which follows the difference of the source-gate voltages of
   the sense pair and its reference. Shorter loads (5u) and cmfb devices (4u) started faster
   but cost up to 3 dB of integrator gain.

PWM gain spread over the crossings
   40u/10u ramp sinks widen the spread of kpwm over the locked and crossed corners to 4.954 to
   6.937, a ratio of 1.400 that the window of 5 to 7 cannot hold. A ramp source at 0.5 um made
   it 1.471, and at 26.94u/2u 1.373 (ramp bench, hand runs of commit 3f99258).

Ringing with a smaller integrating capacitor
   A 0.5 pF integrating capacitor read balance_ringing at 15.1 % at typical and 19.4 % at
   fast_cold (enable_step), so it stays 1 pF, where it reads 11.9 to 14.5 % against 15.

Starved integrator common-mode feedback held the balance off
   With the integrator's cmfb tails cut to 1.8 uA, below what the sinks need, the integrator
   common mode settled slowly after enable and held the four balance integrating nodes 10 to
   15 mV under their reference for microseconds, so balance_start read 1.33 us at typical and
   2.26 us at fast_cold. The tails are back at 2.7 uA with the 3:1 sense pair, and the start
   reads 0 us at typical, fast_cold and the crossed fast-hot corner.

Averaged duty overflowed to -inf
   One of 160 mismatch runs of balance_dc (slow_cold, sample 14) stopped with "-inf out of
   range" in the behavioural duty of phase 3, while a Newton iterate of the operating point
   was far from the solution, so three rows read no value (.ci/run of commit e829291). The
   duty's differential input is now clamped to plus and minus vdd before it is multiplied by
   kpwm. The integrator outputs lie inside that range, so no solution moves. balance_dc then
   gave values in all 15 samples at slow_cold, and balance_loop the same margins to 0.01 degree
   (`signoff sim`, slow_cold).

Averaged balance plant
   The static four-phase plant held both ramp switches on and a ramp of 0.4 V, which is kpwm 5.4
   at 1.08 V. Both switches then hang on one steering node, which is a virtual ground for the
   difference of intp and intn, so their output conductance loaded the unit: 1.5 to 3.0 uS between
   intp and intn over the corners (hand-run AC deck of one unit), against 0.28 to 2.2 uS for a
   clocked unit (its gain below against the pair's transconductance). With the switches off and
   half of the source's current fed into each node, the unit's net conductance is -1.0 to -2.5 uS
   and it latches, since the clocked unit's conductance comes from sweeping its sinks and loads
   across the ramp. The plant now takes its ramp from benches/averaged_ramp.spice. A replica ramp
   cell gives ipwm, and kpwm is 4 vdd cramp / (ipwm period) with cramp 275 fF, the drawn node with
   its xrc route (261 to 270 fF from phase_ramp, and 4 % more with the route on the ramp bench).
   Four unit replicas with their outputs held apart across the ramp and by 10 mV give the slope
   across the ramp less the static slope, 1.3 to 3.5 uS, which goes between the ramp nodes of each
   unit. The ramp switches' mismatch no longer enters the plant, since a clocked node gets the
   same source current for half of every period whichever switch carries it, while with both
   switches on it split that current unevenly. Over 40 samples at each corner balance_dc now reads
   a hold range of 0.065 V or more (0.035 V in the README's recorded run), an output share of 0.42
   or more (0.29) and a mean move of 0.10 mV at most (1.93 mV), and without mismatch a hold range
   of 0.081 to 0.119 V (signoff sim at each corner). At the crossed fast-hot corner the hold range
   without mismatch reads 0.0182 V, as before.

   The check is the integrator gain of one unit, clocked with each step held 9.9 us
   (integrator_gain) and averaged (averaged_gain), both in records/long.toml:

   =========  =====  =============  =============  ================  =============  ==============
   Corner     kpwm   clocked (dB)   averaged (dB)  together (deg)    apart (deg)    common (deg)
   =========  =====  =============  =============  ================  =============  ==============
   typical    6.92   30.95          35.79          74.8 (80.1)       75.6 (81.6)    92.1
   slow_hot   7.14   43.60          38.08          73.7 (71.2)       73.3 (70.5)    92.2
   slow_cold  7.65   32.42          36.47          68.4 (71.0)       62.0 (65.4)    93.3
   fast_cold  6.50   29.26          34.22          77.3 (84.9)       81.0 (89.5)    91.5
   =========  =====  =============  =============  ================  =============  ==============

   The margins are those of balance_loop (signoff sim at each corner), and in parentheses those
   of hand runs with a conductance added between the ramp nodes so that the plant's gain
   matches the clocked one. The averaged plant reads 4.0 to 5.0 dB more gain than the clocked
   unit at typical, slow_cold and fast_cold, where its margins are the lower ones, and 5.5 dB
   less at slow_hot, where the clocked unit's are 2.5 to 2.8 degrees lower. The least margin is
   the apart mode's at slow_cold, 62.0 degrees, where the old plant read 91.4.

   A clocked kick in the together mode (balance_kick in records/long.toml: 10 fC into intp
   of each phase with the signs +, -, +, -, whole amplifier at 12 dB with the extracted unit,
   slow_cold) moved the pattern of the duties by 0.0134 in the first eight periods. It crossed
   zero about 0.3 us later, undershot by 16.3 % of the first block about 0.5 us after the kick
   and then crept back over more than 1.5 us without crossing again, while the mean duty moved
   by 0.0005 at most (read by hand with newsa.measure on means of eight periods). With no second
   crossing it shows no sign of a margin near the 60-degree row, in line with the 68 degrees of
   balance_margin_together there. The undershoot is the slow return of the integrating path,
   which a rebound measure such as balance_ringing counts as ringing.

   After the ramp source and sink reference were widened (Ramp current for kpwm near 6), the
   same benches read kpwm 6.29, 6.48, 6.95 and 5.92 at typical, slow_hot, slow_cold and
   fast_cold, and margins of 77.3, 76.0, 70.9 and 80.0 deg together, 79.4, 77.0, 65.9 and
   84.8 deg apart and 92.1, 92.2, 93.3 and 91.5 deg in common mode (`signoff sim
   signoff/newsa.toml balance_loop`, one run a corner). The kick and the integrator gain
   comparison above were not repeated after that change.

Duty spread of the tone0 mismatch runs on the extracted unit
   tone0 read duty_spread 0.0503 against 0.05 in mismatch sample 3 at slow_cold and 1.08 V,
   and 0.0375, 0.0379, 0.0235 and 0.0122 in samples 1, 2, 4 and 5 (`signoff sim
   signoff/newsa.toml tone0 --corner slow_cold --at vdd=1.08 --samples 5`, commit 78e19be). A
   copy of sample 3's deck that also saves each phase's drives and balance nodes reads the
   same 0.0503 and splits each tap's departure from the mean over the window from 1 us:

   ====================================================  =======  =======  =======  =======
   Term                                                  Phase 0  Phase 1  Phase 2  Phase 3
   ====================================================  =======  =======  =======  =======
   Tap duty from the mean                                +0.0311  -0.0494  +0.0503  -0.0320
   Half the mean of dp - dn over vdd (balance)           +0.0128  -0.0288  +0.0544  -0.0384
   Half the sum of the dp and dn duties less one         +0.0137  -0.0181  -0.0119  +0.0162
   Tap duty less dp duty                                 +0.0042  -0.0010  +0.0044  -0.0076
   class_d drop (mean of dp against its duty, p less n)  +0.0004  -0.0016  +0.0033  -0.0021
   ====================================================  =======  =======  =======  =======

   The balance's term is not a steady offset. Read over whole periods of the tone (0.64 us
   from 0.04 us), phase 2's half difference falls 0.143, 0.090 and 0.057, an exponential with a
   time constant of 1.4 us towards zero. That is close to the integrating capacitor's 1 pF
   over the integrating pairs' transconductance (about 0.7 uS at 90 nA, estimated). The deck
   starts from its DC operating point with en high, where the integrating nodes take no
   reset, so at 1 us the duties still carry that start. The sum term is steady to 0.001 over
   the run and mostly present at qp and qn already. It is the pulse-width difference of the
   slicer's two output paths, which the balance cannot see, since it holds dp - dn. The
   class_d output resistance gives at most 0.0033.

   The balance's own offset was taken from the averaged bench: a copy of the balance_dc deck at
   zero input and slow_cold, with a source on each gate of phase 0's balance and a length step
   on each resistor, gives the sensitivity of dp0 against the mean of the four, and the kit's
   mismatch coefficients (2.2 and 3.9 mV um for the PMOS and NMOS threshold, 1.5 % um for
   rppd) make it 8.1 mV sigma (0.0075 of duty). The common-mode sink xm25 (1u/12u) gave 72 %
   of the variance, the local reference xm2 and xm1 9 and 6 %, each integrating tail 3 % and
   each integrating device 1.4 %. The sense pairs xm14, xm15, xm17 and xm18 and the
   dividers gave under 0.3 % each, since the integrating path sets the DC. With xm25 and its
   diode xm24 at 2u/24u the same sensitivities give 5.5 mV (0.0051 of duty), with
   3.5 mV from xm25 and 2.5 mV from xm2. The largest departure of dp/vdd from the mean over the 40
   samples of balance_dc at slow_cold fell from 0.0304 to 0.0214, and the median from 0.0125
   to 0.0086 (`signoff sim ... balance_dc --samples 40` after the change, and the same decks
   with the old sizes, so the draws are the same). The four bcm gates carry four times the
   capacitance, and the common-mode margins fell to 80.1, 81.1, 82.1 and 78.5 deg at
   typical, slow_hot, slow_cold and fast_cold, while the together and apart margins moved by
   0.1 deg at most (balance_loop, `signoff sim` at each corner). enable_step at slow_cold reads
   balance_ringing 14.97 %, cm_settling 0.416 us, internal_settling 0.823 us and
   loop_overshoot 4.85 % (`signoff sim`, plain run). DRC, LVS and `signoff run
   signoff/phase_unit.toml --only drawn` pass.

   The change does not lower the failing figure. With only the two devices changed in sample
   3's deck, so that every draw is the same, tone0 reads 0.0513 and -47.75 dBc against 0.0503
   and -47.83 dBc, with phase 2's start term unchanged. The extraction of the new layout lists
   its devices in another order, so a run on it draws new samples. Copies of the sample decks
   with the new extraction read duty_spread 0.0060, 0.0367, 0.0114 and 0.0428 and THD -45.40,
   -45.17, -48.27 and -46.62 dBc in samples 1 to 4. Sample 5 and the plain run after the
   change were not run, so the layout's own effect on THD (the balance's internal nets moved
   by up to 25 fF) is not separated from the new draws. The plain run before the change reads
   0.0016 and -48.53 dBc (a copy of its deck), so the start term comes with mismatch. In sample 2 of the new
   draws the start term again decays with about the same time constant (0.115, 0.073 and
   0.049 in phase 0), so the row reads mostly the start of the bench, which the balance's
   offset does not set.

   The larger sink was not kept. With it enable_step read balance_ringing 18.02 % at fast_cold
   against 14.28 % before, and power_up read 19.3, 25.5, 32.4 and 17.5 mV of error at typical,
   slow_hot, slow_cold and fast_cold, against -5.9 and 4.4 mV at typical and slow_cold with the
   1u/12u sink (`signoff sim`, plain runs on the extracted unit of each). The four sinks' gates
   on bcm slow the balance's common-mode start after the supply ramp. Its new draws read a
   worst duty_spread of 0.0428 over the five samples, which says more about the draws than
   about the sink. The sink stays 1u/12u. With it duty_spread read 0.0503 on the draws of
   that extraction and reads 0.0467 on those of the present one, where it is met (Capacitor
   plates closer than M5.f).

PWM ramp and main loop
----------------------

Ramp set by drawn capacitance cost 4 dB of integrator gain
   A 90 fF cap_cmim on intp and intn with the ramp current raised to match lowered the
   integrator gain from 33.1 to 29.2 dB (ramp bench at typical), through the larger ramp sinks.
   Longer sinks do not help (3u/10u about 0.17 uS per uA at 0.37 V, 10u/20u about 0.134) and a
   cascode has no headroom at 0.25 to 0.45 V. A low-passed PMOS cross pair in pwm_ramp with a
   0.3 uA tail cancels most of the sinks' conductance (34.9 dB); 0.62 uA over-cancelled.

Lead capacitor across rf
   A 200 fF capacitor across rf cancelled the virtual-ground pole but put the class-D edges on
   the virtual-ground common mode as 17 mV spikes, so internal_settling failed at fast_cold and
   slow_hot. 100 fF still left 10 mV. It was removed, and the ugb_rc zero was lowered to about
   26 MHz instead, with the input pair cut from 16u/0.7u to 12u/0.5u for less virtual-ground
   capacitance. The summing-node overshoot fell from 21.9 % to 3.8 % at fast_cold (enable_step).

PWM gain at slow_hot
   kpwm read 7.08 at slow_hot against the range of 5 to 7 (ramp bench). The ramp source and the
   sink reference were widened 4.5 %, which gives 5.58 to 6.96 over the corners.

THD down by 7 dB after the ramp change
   tone0 at typical read -50.8 dBc against -57.7 on the first circuit, with the third
   harmonic at -51 dBc. A hand-run deck of two clocked phase units, sweeping the duty against
   an integrator offset at typical, showed the cause: the 10u/20u ramp sinks entered triode near
   the ramp's valley, so the incremental PWM gain rose from 2.40 to 2.67 per volt towards full
   duty, a residual of 0.02 in duty from a straight line. With 40u/20u sinks (ng=4) the
   transfer is straight within 0.004 and tone0 at typical reads -53.5 dBc (third harmonic
   -54.2). About 4 dB to the first circuit is still unexplained; removing the cross pair left
   the transfer straight, so the cross pair is not the cause. Sinks of 40u/10u cost 4 dB of
   integrator gain and were not kept, and the cross pair went to 8u/1u so that its tail keeps
   0.1 V.

Headroom bench short of its extreme
   The headroom bench moved the virtual ground to carry the integrator outputs to the ramp's
   far extreme, but the input pair saturated first and the outputs stood 0.05 to 0.16 V short
   of it. The bench now holds the virtual ground at 0.35 V, pushes a bench current into the
   integrator outputs until their difference reaches the extreme, holds the cmfb at its state
   for the duty's average (it crosses at only 1 to 3 MHz and cannot follow the ramp), prints
   the target beside the held difference, and its post fails when they differ by more than
   5 mV. The old cells read -0.034 to -0.067 V on it.

Slicer followers in triode
   The slicer's PMOS follower sources kept -0.098 V at the extreme. The followers now pull up
   through 25 kohm rppd, with one NMOS switch on en at their drains and the tap inverter driven
   from the on node, which removes ten transistors (32 in the slicer, 500 before the balance
   change in the amplifier) at a slicer and class-D delay of 0.810 ns against 0.821 at
   slow_cold (hand-run delay deck).

Balance ringing read the duty's jitter
   After the drawn ramp capacitors, a 2.5 fC kick moved phase 1's duty by only 0.006, while
   its duty jitters by 0.002 to 0.003 from period to period, so balance_ringing read 17 to 84 %
   with no ringing in the waveform (enable_step at fast_cold) while balance_loop gave 110
   degrees. The kick is now 10 fC, and the return is read on means of eight periods.

Ramp sinks' reference came up last
   After a supply ramp at slow_hot, nsink stood at 0.13 V at 0.5 us and 0.31 V at 1.0 us
   against its 0.32 V, since 8.6 uA charges the 2,400 um2 of gate of the sinks and their diode,
   while the ramp source came up with pref and held both ramp nodes at 1.04 V (copy of power_up
   with more nodes saved, schematic unit, cells of commit d6b831d). A kick now charges nsink.
   m15 follows the node kick, which m13 pulls up with about 0.3 uA from pref once the bias is
   on, and m14 pulls kick down as nsink nears its level. In hand-run decks of the ramp cells
   after the same supply ramp, nsink came within 24 mV of its level by 0.5 us and 5 mV by
   0.75 us, against 146 and 39 mV without the kick. enable_step reads 0.33 and 0.93 us
   (cm_settling, internal_settling) on the schematic unit at slow_hot, and 0.53 and 0.97 us at
   slow_hot and 0.37 and 0.72 us at fast_cold on the extracted unit (commit 1802347, read by
   commit b21ee5a). kpwm moved by at most 0.25 % (ramp bench at every corner), and
   balance_start reads as before (0.38 and 0.41 us at slow_cold).

   m14 must outpull m13 at nsink's level at every corner and under mismatch, or kick stays on
   and holds nsink above its level, where the sinks take more than the ramp source gives. A
   1u/4u sense against a 0.5u/2u pull-up left kick at 0.58 V at slow_cold in the hand-run deck.
   At 2u/4u against 1u/4u, m14 carries 1.3 to 1.6 times m13's current at nsink's level over the
   corners, so kick is released 10 to 20 mV below it. The rest follows from 8.6 uA with a time
   constant of about 0.15 us at slow_hot, and the integrator outputs come down only as it ends,
   since the integrator's cmfb takes up little of a shortfall of the sinks.

Ramp source copied from the sinks
   A ramp source fed from a copy of the sinks (13.4u/20u on nsink into a 2.3u/1u diode for m3)
   kept ipwm in step with the sinks during the start, but the copy's drain stands 0.3 to 0.5 V
   above the diode's, and kpwm fell to 5.06, 5.57, 5.78 and 4.52 at typical, slow_hot,
   slow_cold and fast_cold against 5.82, 6.22, 6.59 and 5.38 (ramp bench). It was not kept.

Simulator settings and bench lengths
------------------------------------

CI took 83 to 87 minutes
   The first whole run held about 59 simulated microseconds of whole-circuit transients at 450
   to 540 s of one core per microsecond. The d_cosim counter in every deck made ngspice cut
   trtol to 1 for the whole circuit, and the benches ran longer than their figures need. The
   integration method is now trap with trtol 4 (`set xtrtol=4` for the deck that keeps the
   counter), the decks that hold test low leave the counter out and keep tclk idle (7,147
   against 7,505 timepoints over the first 0.3 us of tone12 at typical), and testcode, gains,
   tone12 and sweep12 are shorter (table below).

Settings against the recorded run
   Every locked row was run with the new settings and bench lengths (`signoff run` of commit
   8216d9d, with the counter still in every deck, on a machine shared with other runs) and
   compared with the first recorded run (gear, trtol 1, commit abc82a1, same circuit). It took
   16,724 CPU seconds and 98 minutes on six of eight cores, beside other runs. The
   tolerances were set before the run: THD within 1 dB, gains within 0.02 dB, bandwidth within
   3 %, settling within 0.01 us, overshoot within 1 point, codes within 1 count, power within
   1 %.

   .. list-table::
      :header-rows: 1

      * - Row
        - Recorded run
        - New settings
        - Largest difference
      * - gain_12db
        - 11.76 to 11.84 dB
        - 11.762 to 11.843 dB
        - 0.004 dB
      * - thd_0db
        - -51.26 to -57.97 dBc
        - -51.47 to -57.69 dBc
        - 0.28 dB (typical)
      * - thd_0db_mismatch, worst of 5
        - -49.2 dBc
        - -49.30 dBc
        - 0.1 dB
      * - function
        - -0.0454 to 0.0109 dB
        - -0.0453 to 0.0105 dB
        - 0.0004 dB
      * - bandwidth_12db
        - 8.11 to 13.82 MHz
        - 8.31 to 14.01 MHz
        - 2.4 % (slow_hot)
      * - overshoot_0db
        - 6.91 to 12.87 %
        - 7.55 to 13.15 %
        - 0.64 points (slow_hot)
      * - cm_settling, internal_settling
        - 0.255 to 0.316 us, 0.443 to 0.501 us
        - 0.255 to 0.316 us, 0.443 to 0.501 us
        - 0.001 us
      * - test codes (rise, fall)
        - 5 to 7, 4 to 6
        - 6 to 7, 4 to 6
        - 1 count (rise at typical)
      * - power
        - 2.417 mW
        - 2.419 mW
        - 0.1 %
      * - duty spread, worst of 5
        - 0.037
        - 0.037
        - 0.0002
      * - function_typical
        - 0.2172 dB
        - 0.2171 dB
        - 0.0001 dB
      * - offset, offset_total, cmfb and servo margins
        - 2.79 mV, 4.98 mV, 68.8 and 62.0 deg
        - 2.79 mV, 4.98 mV, 68.8 and 62.0 deg
        - none

Convergence of THD at typical
   tone0 at typical with trap, trtol 1 and reltol 1e-4 (`signoff sim` of commit 8216d9d with
   those options, 162,728 timepoints) reads -57.80 dBc and a gain of -0.0156 dB. The new
   settings read -57.69 dBc (53,547 timepoints) and the recorded run -57.97 dBc, so both are
   within 0.2 dB of the tighter run. The review's run at slow_cold (gear, reltol 1e-4, -51.44
   dBc) lies 0.03 dB from the new settings' -51.47 dBc.

Where the CPU time goes
   The recorded run of commit eee1c92 spent 27,518 s of one core in ngspice, 23,183 s of it
   in the seven whole-circuit benches (tone0 alone 9,427 s over nine runs). A profile of tone12
   at typical over its first 0.3 us (7,116 timepoints, 27,450 iterations, 115 s) puts 87 % of
   the analysis in the device load, and perf gives 49 % of all samples to the PSP
   evaluation of the 540 transistors and another 16 % to its Jacobian load and to pow, log and
   exp. The
   matrix factor takes 8 %, so a faster solver gains little, and the r3_cmc resistors take
   under 2 %. The cost per microsecond therefore follows the number of transistors times the
   Newton iterations. A maximum step of 1 ns instead of the 100 ps that the tran step sets
   cut the timepoints to 5,647 but left the iterations at 26,451 and the time at 119 s, abstol
   1e-10 gave 27,847 iterations (121 s), vntol 1e-5 28,333 (126 s) and newtrunc changed
   nothing, so none of them is taken.

Clock sources without breakpoints
   A pulse source sets a breakpoint at each of its edges, eight in every 10 ns period, and
   ngspice restarts the step from a tenth of the edge time after each. The same trapezoids
   from B sources set none, and cut the iterations over the first 0.3 us of tone12 to 20,970
   against 27,450. On tone0 at typical over 1.65 us (commit 1dfbef6) they gave 32,356 against
   36,409 timepoints and 602 against 652 s, but THD on the period from 1 us read -49.24 dBc
   against -50.80, since the step then runs across the clock's corners. That is outside the
   1 dB tolerance, so the clocks stay pulse sources. The 1.65 us pulse run read exactly the
   figures of the recorded 2.3 us run cut at the same time, so a shorter bench can be judged
   on a longer run's waveforms.

Ramp bench without the stepped unit
   The ramp bench ran a third, stepped phase unit for 1.9 us to print the in-circuit
   integrator gain, which no row reads, and took 170 s a run. It now runs the two opposite
   units for 0.5 us (18 s at typical) and reads kpwm 5.833 at typical against 5.840 with the
   third unit beside them. The integrator gain moved to a record (make integrator_gain).

enable_step keeps 2 us after the kick
   Cut at 2.4 us, the recorded waveforms of the run of commit bb5387f give exactly the same
   five figures at every corner (balance_ringing 5.82, 9.45, 9.86 and 10.13 % at typical,
   slow_cold, slow_hot and fast_cold), and a cut at 2.3 us moves typical from 5.82 to 4.89 %,
   since a late swing of the duty falls out of the window. The bench still runs 3.2 us,
   because the balance ringing is read for 2 us after the kick, so that a slower balance
   loop than the present one is still seen. The settling figures are judged before the
   input step at 1.05 us, so a start-up slower than 0.96 us fails the bench rather than
   reading a figure, although the rows allow 2 us.

Earlier tone12 window
   tone12 read its 1 MHz period from 0.3 us. Read from 0.2 us on the same recorded waveforms
   (run of commit bb5387f), gain_12db moves by at most 0.0023 dB (11.9132 against 11.9109 dB
   at slow_hot), THD by at most 0.13 dB and power not at all, and from 0.15 us THD falls by up
   to 2.3 dB. The window starts at 0.2 us and the bench stops at 1.2 us.

Shorter gain settings in gains
   gains held each setting for 1.2 us and read its 1 MHz period from 0.2 us after the switch.
   On the recorded run (commit bb5387f) a window from 0.1 us after each switch moves each
   gain by at most 0.002 dB. A run at typical with 1.1 us settings (3.3 us in all) read
   0.1153, 6.0999 and 12.0241 dB against 0.1134, 6.1007 and 12.0241 dB, so gain_error_db moves
   by 0.002 dB, and the bench now runs 3.3 us. It is the last long run that CI starts, so its
   length adds straight to the wall time.

The THD window stays at two tone periods
   The specification measures THD at 0 dB over two tone periods after 1 us of settling, so
   tone0 keeps its 128 held samples from 1 us and its 2.3 us, although one period would have
   saved 0.65 us in each of its nine runs.

Layout of the phase unit
------------------------

Two generator cells under one name
   The kit's generators name a cell by a hash of its parameters, and two different devices
   hashed alike, so the second was drawn into the first (xm21 showed five strips). Every
   generated cell is renamed after the device it draws.

Capacitor tabs inside the capacitor
   Magic wrote the cap_cmim cell in lambda without a magscale line, so it was read back at
   half size. The library now reads the magscale line.

Dummies and multipliers in LVS
   netgen keeps the shorted dummies of the input pair, so the drawn dummies are written to a
   file and added to the schematic that netgen reads (a first version dropped one of each pair
   through a sort that removed duplicates), and are left out of the schematic that signoff
   reads. A device with m=2 was drawn at half width until the size tables held total widths.

Resistor segments and a short last segment
   A 385 um resistor in nine segments had a shorter last segment beside a full one, which broke
   a spacing rule of the salicide block. Segment counts now divide the length exactly on the
   5 nm grid.

Capacitor plates closer than M5.f
   Capacitors of a row stood 0.5 um apart, the space of the devices, while the metal5 bottom
   plates of the larger mim capacitors in phase_balance and pwm_ramp are wider than 10 um and
   run side by side over more than 10 um, where M5.f asks for 0.6 um (four places in the
   unit). The kit's KLayout deck runs M1.e, M1.f, Mn.e and Mn.f as a two-layer separation
   between a layer and its own wide part, which reported none of the four. Capacitors now
   stand 0.6 um apart (layout/lib.tcl, capgap), and layout/wide_space.py checks those rules
   on every block in make test and make layout-drc.

   The unit is 221.29 um wide against 221.00, kpwm at typical 6.1777 against 6.1847
   (signoff sim of phase_ramp, signoff/phase_unit.toml) and intp and intn carry 98.1 and
   81.7 fF against 98.1 and 81.8 fF (layout/net_caps.py). In the .ci/run of commit 514fd21
   the rows without mismatch are within 2.3 % of the .ci/run of commit 6644d84 (loop_overshoot
   7.06 against 6.91 % at fast_cold), except balance_ringing: 15.00 and 15.63 % at slow_cold
   and fast_cold against 15.98 and 14.28 %, 8.67 and 5.40 % at typical and slow_hot against
   9.61 and 8.03 %. The extraction lists its devices in another order, so the mismatch runs
   draw new samples: duty_spread reads 0.0467 at most (sample 4) against 0.0503 (sample 3)
   and is met on these draws, and thd_0db_mismatch -45.69 against -47.69 dBc.

Ramp-node wiring
   At minimum track spacing intp and intn carried 231 and 195 fF of wiring, 86 fF of it between
   them. Wider spacing on those tracks and a 1 um pitch for the join tracks bring them to about
   100 and 85 fF, still far over the 12 and 35 fF estimated in netlist/wire_loads.spice, because
   the seven blocks then stood in one row 350 um wide. kpwm on that extracted unit read 7.6 to
   9.1 against 5 to 7 (phase_ramp, signoff/phase_unit.toml). The two-row floorplan below
   brought the wiring to 94 and 78 fF, and kpwm to 8.17 to 9.28 (.ci/run of commit 4957de0),
   and this is open.

Extracted unit too slow to simulate
   Magic's extraction in signoff turns each rppd body that couples to anything into a node
   with only capacitors on it, 121 in one unit, and phase_ramp took 590 to 950 s against
   about 30 s on the schematic. The cause was the matrix factor, 764 of 892 CPU seconds at
   typical, about 27 ms a factor against 0.4 ms once the bodies are gone, with the same
   number of iterations. layout/reduce_pex.py now folds each body into its resistor's two
   ends (half of every coupling to each end, the body's own capacitance to the bulk left to
   the rppd model, which already holds it), joins parallel fingers with m and sets
   pre_layout=0 on the transistors, as signoff does on its own extraction. signoff/phase_unit.toml
   simulates that netlist (extracted key), and phase_ramp takes 48 to 59 s. kpwm reads about
   3.5 % higher than on Magic's netlist, since Magic's floating bodies lost the capacitance
   between neighbouring resistor segments (142 fF in one unit, most of it on the resistors
   that hang on intp and intn). Joining series segments as well ran in 35 s but moved kpwm by
   5.3 %, and in sections of at most 50 um it broke the 1 % size check of LVS, so series
   segments stay apart.

Reduced extraction read kpwm high
   The first fold kept each body's capacitance to the bulk and read kpwm 10.73 against 10.51,
   since the rppd model already holds that capacitance (2.39 fF against Magic's 2.35 fF for a
   24 um segment), and without pre_layout=0 on the transistors, which signoff sets on its own
   extraction but not on a project's, it read 10.51 against 10.15. Both are fixed in
   layout/reduce_pex.py. An extraction of the unit with its hierarchy named the bodies
   differently in the .ext and the netlist, so the pex mode of layout/extract.tcl flattens the
   unit first.

Two-row floorplan
   The first two-row build failed DRC (M4.b, V4.b) on the intp track, where the search for the
   upper row's offset had put pwm_ramp's intp stub 0.065 um from the balance's, since stubs of
   one net were left out of the collision check. Stubs of one net from the two rows now either
   coincide or stand a full spacing apart. With the lower row aligned at its bottom, the
   slicer's and integrator's stubs climbed 45 to 65 um to a channel set by the 109 um balance,
   and aligning that row at its top cut intp from 100.7 to 94.4 fF and intn from 83.9 to
   78.4 fF (layout/net_caps.py on the reduced extraction).

Extracted unit in the whole circuit
   With the reduced unit in the whole circuit (a configuration kept outside signoff/), tone12
   at typical read 12.089 dB, -52.61 dBc and 2.853 mW in 653 CPU seconds against 12.015 dB,
   -50.44 dBc and 2.552 mW in 385 s on the schematic, and tone0 at slow_cold -47.86 dBc in
   808 s against -49.08 dBc in 659 s (commit fb7146a). Every row checked there is met, but
   the whole-circuit runs cost 1.2 to 1.7 times as much, which the CPU budget cannot carry, and
   kpwm on the unit lies outside its window, so signoff/newsa.toml keeps the schematic unit.
   netlist/wire_loads.spice would also count the unit's own ramp-node wiring twice there.

Resistor segments in the extracted unit
   The reduced extraction kept every long resistor in its drawn segments, 121 rppd devices in
   a unit against 24 in the schematic, each an r3_cmc device with its own thermal node, and
   1,544 capacitors with a median of 0.1 fF. tone12 at typical cost 739 s of one core per
   simulated microsecond on it against 429 s on the schematic unit (table below). With
   --join, layout/reduce_pex.py now joins the segments of each drawn resistor into one rppd of
   the summed length wherever the joint between two segments touches nothing but those two
   segments and capacitors. A joint at x of the resistor's length gives 1 - x of its
   capacitance to the start and x to the end, which is how its charging current divides
   between the ends at low frequency, and a coupling between two points of one resistor
   bridges the ends with (x - y)² of its value. The unit then held 37 rppd devices and 802
   capacitors, and its LVS still matched.

   The 192 um common-mode sense resistors of the integrator and pwm_ramp hang on intp and
   intn with about 25 fF along each, and the ramp sees that capacitance spread along the line.
   Joined whole, they read kpwm 6.0 % high (phase_ramp at typical, 9.26 against 8.74), and
   3.3 % high with the negative capacitance between the ends that a first-order fit of each
   joint adds. They are therefore joined into four sections each (--keep intp --keep intn
   --sections 4). In two sections kpwm read 1.4 to 1.7 % high at the three corners, in four
   0.2 to 0.4 %, and with every segment kept 0.3 % at typical. Moving the couplings under 0.3
   or 1 fF to ground saved about 5 % of the CPU time but moved tone12's THD by a further 0.55
   dB (two sections, -47.50 and -47.49 against -46.95 dBc), so no coupling is lumped. A change
   in the sixth digit of one capacitor moved kpwm by 0.24 % and THD by 0.06 dB. phase_ramp
   reads the peak-to-peak of a ramp whose offset still drifts, so kpwm differences under about
   0.3 % are noise.

   The joined device has the schematic's resistance. The kit's rppd adds 2 x 35 ohm um / w of
   end resistance to every device, so the drawn segments carry 140 ohm more per joint at
   0.5 um, 3.8 % on the slicer's 48 um level-shift loads in 6 um segments. A length that made
   up for it failed the 1 % size check of LVS (xslicer/XRS1 at 49.9 against 48 um), so the
   joints' end resistance is left out. A hand run of tone12 with it made up (two sections)
   read 2.811 mW against 2.830 mW and THD 0.14 dB lower.

   kpwm from `signoff sim signoff/phase_unit.toml phase_ramp` at each corner on commit
   149df2f, against the unjoined extraction of the same layout through a copy of the
   configuration:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Unjoined
        - Joined
        - Difference
      * - typical
        - 8.737
        - 8.770
        - 0.38 %
      * - slow_hot
        - 9.284
        - 9.298
        - 0.16 %
      * - fast_cold
        - 8.167
        - 8.191
        - 0.29 %

   tone12 at typical (`signoff sim ... tone12 --corner typical`), three runs started together
   on a shared 8-core machine on commit eb616b0: signoff/newsa.toml without its phase_unit
   cell, with the unjoined extraction, and as committed. CPU seconds are those of the whole
   command, netlisting and LVS included.

   .. list-table::
      :header-rows: 1

      * - Phase unit
        - gain_db
        - thd_dbc
        - power_mw
        - wall_s_per_us
        - CPU s
        - Timepoints
      * - schematic
        - 12.016
        - -50.24
        - 2.552
        - 429
        - 512
        - 29,036
      * - unjoined extraction
        - 12.078
        - -46.33
        - 2.806
        - 739
        - 887
        - 25,305
      * - joined extraction
        - 12.075
        - -46.81
        - 2.830
        - 444
        - 532
        - 25,536

   Per simulated microsecond the joined unit costs 1.04 times the schematic unit and the
   unjoined one 1.72 times. The joined unit reads the gain 0.003 dB and THD 0.48 dB from the
   unjoined one and draws 0.8 % more power, which is the joints' end resistance. On commit
   149df2f, whose exact sums change the last digit of some capacitors, it read 12.075 dB,
   -46.75 dBc and 2.830 mW in a run of its own. An earlier set of three runs, with two
   sections and couplings under 1 fF lumped, gave 439 s per microsecond against 471 s on the
   schematic. Only tone12 at typical was compared on the whole amplifier.

Ramp capacitors against the drawn wiring
   With 91 fF ramp capacitors the drawn unit read kpwm 8.17 to 9.53 (phase_ramp on the reduced
   extraction, typical, slow_hot and fast_cold of signoff/phase_unit.toml and slow_cold in a copy
   of it with that corner added). Hand runs of the same bench with both capacitors taken out of
   the extracted netlist read 6.32 to 7.15, so no capacitor size brings kpwm near 6. The devices
   and wiring of a ramp node alone hold about 265 fF (kpwm times ipwm times the period over
   4 vdd, with ipwm 15.5 to 22.4 uA from the source's operating point), and the 18 fF between
   intp and intn counts twice for the differential ramp. XC1 and XC2 are now 1.6 um squares
   (4 fF), the least whose top plate the tabs of the capacitor cell reach (at 1.5 um the
   extraction left it floating), and the unit reads 6.38 to 7.25 on the same runs, over the
   window at slow_cold.
   With the ramp source and the sink reference 15 % wider and no ramp capacitors the extracted
   unit read 5.59 to 6.35 (hand runs on an edited extraction), so the ramp current has to rise
   for kpwm near 6. The two capacitors stay equal, because the 22.5 fF xrc route makes intn of
   phase k+2 as heavy as intp of phase k: with the route added, the 100 MHz component of their
   difference was 0.5 % of the ramp's (hand run of phase_ramp at typical).

   On the whole amplifier with the extracted unit at fast_cold, where kpwm had peaked the loop,
   tone0 (1.08 V) now reads 0.110 dB on the function row and -44.83 dBc, and enable_step reads
   loop_overshoot 9.62 % against 14.8 % before and balance_ringing 17.7 % against 16.3 %,
   still over its 15 % row (signoff sim of signoff/newsa.toml, plain runs). THD stays 8 dB
   under the schematic unit's -53.1 dBc. The ramp of a node set by device capacitance is more
   curved: a straight line through each half period leaves 6.3 % of the ramp's swing against
   4.7 % with the 91 fF capacitors (hand runs of phase_ramp at typical).

Wire loads counted twice
   netlist/wire_loads.spice put 12 fF on intp and 35 fF on intn of each unit for wiring inside
   the phase unit, which the extracted unit now holds itself. It keeps only the routes between
   units, and on intn of phase k+2 the 22.5 fF of the xrc route from phase k (150 um, with phase
   k+2 placed beside phase k). The benches that still run the leaf schematics (ramp,
   integrator_gain, and balance_dc, balance_loop and balance_start through four_phase.spice)
   hold the drawn ramp-node wiring in unit_wiring, from layout/net_caps.py on the reduced
   extraction: 75.3 fF from intp to ground, 59.6 fF from intn, 18.0 fF between them and
   11.3 fF on the ugb_rc end. headroom is an operating point and carries none. The ramp bench
   also runs the two balances, as phase_ramp does, and its xrc routes. Without the routes it
   reads 3.1 to 3.5 % under phase_ramp (signoff sim at each corner, the ramp bench without
   routes from a copy of its deck, phase_ramp at slow_cold from the copy of
   signoff/phase_unit.toml above). At the crossed corner of signoff/crossed_fast_hot.toml the
   ramp bench reads 5.881, which was 4.975.

   =========  =========  ====================  ======================
   Corner     phase_ramp ramp without routes   ramp (pwm_gain row)
   =========  =========  ====================  ======================
   typical    6.677      6.459                 6.736
   slow_hot   6.841      6.604                 6.883
   slow_cold  7.250      7.017                 7.305
   fast_cold  6.383      6.186                 6.436
   =========  =========  ====================  ======================

Ramp current for kpwm near 6
   With the ramp capacitors at their least the unit read kpwm up to 7.25 at slow_cold, so the
   ramp source (xm3) and the sink reference (xm8) are 11 % wider, 15.3u and 7.65u in 2.55 um
   fingers, for 19.1 uA of ramp current and 9.6 uA in each sink. kpwm then reads 6.18, 6.33
   and 5.86 on the drawn unit at typical, slow_hot and fast_cold (phase_ramp, `signoff sim
   signoff/phase_unit.toml`), and 6.14, 6.28, 6.67 and 5.88 at typical, slow_hot, slow_cold
   and fast_cold on the schematic with its drawn wiring (ramp), within 1 % of each other where
   both ran. The crossing at ff, 85 C and 1.08 V reads 5.38 (ramp, crossed_fast_hot). On the
   whole amplifier with the extracted unit at fast_cold, enable_step then read loop_overshoot
   6.91 % and balance_ringing 14.28 %, and tone0 (1.08 V) 0.081 dB and -44.46 dBc (`signoff
   sim signoff/newsa.toml`, plain runs on commit 8b0060f).

Budgets not met in the first cut
--------------------------------

These miss a budget of the plan while every row of the specification that was run is met.

Integrator gain in circuit
   35.7 to 38.2 dB over the corners (hand-run clocked deck) against 40 dB. The ramp sinks
   remain the largest
   conductance on intp and intn. The 12 dB gain reads 11.76 to 11.84 dB (tone12), inside its
   row but with 0.06 dB of margin at slow_hot (the README's recorded run).

Slicer and class-D delay
   0.82 ns to the driver at slow_cold (hand-run block deck) against 0.8 ns, limited by the
   gain-bandwidth of the
   three pairs at about 0.3 mA. The same limit swallows pulses under about 7 % duty.

Post filter attenuation
   32.6 to 38 dB at 400 MHz from the filter's own input, 41.5 dB or more from a 1 kohm source
   (hand-run block deck at every corner).

Virtual-ground capacitance
   About 121 fF a side at 12 dB (switches and the resistors' own capacitance) against the
   50 fF of the loop budget (hand-run block deck).

nbias at fast_cold
   The nbias diode carries 8.8 % more than its 5 uA at fast_cold (hand-run block deck).
