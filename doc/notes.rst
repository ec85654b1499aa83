Design notes
============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix.
Figures name the deck or bench run that gave them.

Bias
----

nbias current 12 % high
   The first 2u/1u copy of the bench current sat at 0.62 V of drain against 0.36 V on its
   diode, so channel-length modulation put 5.6 uA into the nbias diode at typical. Copies of
   2u/4u in strong inversion and l=2u on the PMOS mirror bring it to 4.99 to 5.44 uA over the
   corners (hand-run bias deck).

Duplicate device name
   The enable switch and the enable inverter's transistor shared a name, and ngspice stopped
   with "device already exists". The switch was renamed.

Post filter
-----------

1 kohm and 3 pF sections cost too much at 5 MHz
   With the 1 pF sampling load behind the pin, two 1 kohm and 3 pF sections lose 0.41 dB at
   5 MHz at typical and about 0.6 dB at the slow corners, over the 0.3 dB that the bandwidth
   budget gives the filter. A passive ladder cannot hold both 0.3 dB and 40 dB at 400 MHz
   from the wcs to the bcs corner, so the filter was resized (600 ohm and 4 pF, then 1.5 kohm
   and 1.5 pF). It loses at most 0.29 dB at 5 MHz and cuts the ripple of a 1 kohm source by
   41.5 dB or more, but only 32.6 to 38 dB measured from its own input.

Virtual-ground servo
--------------------

Longer mirrors cost phase margin
   l=2u mirrors in the servo amplifier added 2 dB of loop gain but cut the phase margin to
   55 degrees at typical and 48.9 degrees at fast_cold. The mirrors went back to l=1u.

Slicer and class-D driver
-------------------------

Tails 25 % high
   6u fingers against the 2u nbias diode ran the tails at 75 uA instead of 60 uA, because the
   threshold depends on finger width. Every mirror now uses 2u fingers.

Pair-2 tail in triode at slow_cold
   An l=0.13u pair behind a 0.3 V load drop left the tail 0.03 V of margin. Load drops of
   0.2 V and an l=0.3u first pair give 0.10 V or more.

Follower source in triode at slow_cold
   A 20u/0.13u follower at 15 uA shifted the input by 0.485 V and left its current source
   0.075 V of margin. A 40u/0.2u follower at 10 uA shifts by 0.435 V and leaves 0.10 V.

Slow recovery of cross-coupled loads
   Cross-coupled PMOS loads in the third pair parked the off side at vdd and cost about
   400 ps on recovery. They were removed, and 5 uA bleed sinks keep both load diodes on.

Enable gating in the signal path
   A NAND gate and two inverters behind the third pair added about 190 ps. The enable now
   acts on the mirrors, and each output is one inverter from the opposite node.
