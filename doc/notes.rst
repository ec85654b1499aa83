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
   microsecond. The whole-circuit benches now set their own time
   limit.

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
