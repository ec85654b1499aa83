Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, a second time later on the same terms, and the first circuit once it met its rows. Each finding below gives the failing case,
its severity, the fix as built (or the reason for none) and the test or run that covers it.
Runs are named by bench and corner as `signoff run signoff/newsa.toml` writes them under
build/signoff/newsa/spec/. In the first two tables "the recorded run" is the first one, of
commit abc82a1 on 2026-12-19, on the first circuit; in the review of the first circuit it is
the run of commit 4957de0 on 2026-12-21, on the schematic phase unit, and in the review of the
drawn phase unit it is the run of the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1. Held samples carry the 400 MHz ripple of the summing node, so gain and THD read
       from the 1 pF load fail at every corner.
     - critical
     - rf stays on the summing node; post_filter (two rppd and cap_cmim sections, 600 ohm and
       4 pF, then 1.5 kohm and 1.5 pF on the pin) sits outside the loop. The 1 kohm and 3 pF
       sections of the plan lost 0.41 to 0.6 dB at 5 MHz with the sampling load, so the
       sections were resized (doc/notes.rst).
     - thd_0db, gain_12db and function on held samples at every corner (tone0, tone12).
       Worst in the recorded run: THD -51.3 dBc and 12 dB gain 11.76 dB.
   * - 2. The four phases drift apart at DC and pin at duty limits.
     - critical
     - phase_balance in every phase unit feeds a differential current into its integrator
       outputs, through a proportional and an integrating path. It first sensed the voltage
       across its own rout, which wound up under a DC output (finding 11), and now senses its
       own drive against a star of the four.
     - thd_0db_mismatch (tone0, 5 samples at slow_cold), balance_ringing (enable_step), and
       the duty spread printed by every tone0 run (tone0.duty_spread). Recorded run: worst
       mismatch THD -49.2 dBc, duty spread 0.012 to 0.037, ringing 0 % at every corner.
   * - 3. Servo sink mismatch is an untested input offset.
     - serious
     - Sinks of four 6u/8u units, two per side (96 um2 a side), for a common-centroid pair.
     - offset_total (offset bench, 40 samples at slow_cold): 4.98 mV at 3 sigma in the
       recorded run.
   * - 4. 12 dB bandwidth has no margin at slow_hot.
     - serious
     - Unity-gain frequency near 50 MHz at typical (integrator gm 103 uS, ugb_rc of 3.4 kohm
       and 0.73 pF, zero near 60 MHz).
     - bandwidth_12db at slow_hot (sweep12): 8.1 MHz; overshoot_0db at fast_cold
       (enable_step): 12.9 % in the recorded run.
   * - 5. The slicer's first pair has no headroom at slow_cold.
     - serious
     - PMOS source followers (40u/0.2u at 10 uA) shift the input up by about 0.44 V into an
       NMOS first pair.
     - Block runs at slow_cold of every current source and tail, recorded under Headroom
       below.
   * - 6. The load switch has no overdrive at vdd/2 at slow_cold.
     - serious
     - The benches load each output with 50 um NMOS and PMOS switches (ng=10) and a 1 pF
       cap_cmim, closed while ph0 is high.
     - thd_0db at slow_cold with that load (tone0): -51.3 dBc in the recorded run.
   * - 7. The start-up row cannot fail, because the output common mode settles in a period
       whatever the servo and the CMFB do.
     - serious
     - enable_step also times the virtual-ground common mode, each integrator's output common
       mode and each phase's duty against the mean.
     - internal_settling (enable_step): 0.44 to 0.50 us in the recorded run.
   * - 8. CI time against the 30-minute aim.
     - moderate
     - Benches save only the nodes that they read. The measured CPU time per simulated
       microsecond is given in the README, and it is over the 3-minute budget.
     - CPU time of the whole-circuit runs, recorded in the README.
   * - 9. Test-code margin is thin at 1.32 V.
     - note
     - None possible without changing the specification.
     - test_code_rise and test_code_fall at fast_cold (testcode): 7 and 4 counts in the
       recorded run.
   * - 10. The gain switches add a virtual-ground pole.
     - note
     - Switches of 7u, 14u and 28u with a matching 7u switch in series with rf, about 54 fF;
       the resistors' own capacitance brings the virtual ground to about 121 fF a side.
     - overshoot_0db (enable_step): 12.9 % at fast_cold in the recorded run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1. A balance loop crossing at 1 MHz leaves a duty error of about 0.24 for 10 mV of
       phase offset, and no row measures the spread.
     - serious
     - The balance loop has an integrating path, so its DC gain is high while the
       proportional path crosses near 6 MHz without ugb_rc loading and near 0.6 MHz with it.
     - tone0.duty_spread, printed for every corner and mismatch sample (worst 0.037 over the
       five mismatch samples of the recorded run, not gated, see signoff/pending);
       thd_0db_mismatch.
   * - 2. The bandwidth bench has no low-frequency reference, so a 4.7 MHz amplifier reads
       5.2 MHz.
     - serious
     - sweep12 first holds two DC inputs of +12.5 and -12.5 mV per side and takes the -3 dB
       point against that DC gain.
     - bandwidth_12db (sweep12): 8.1 to 13.8 MHz against DC gains of 11.81 to 11.88 dB in the
       recorded run; tests/test_measure.py checks a 4.7 MHz one-pole response against both
       references.

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists, benches and measurement code and by
runs outside the project, and its revised plan once more on the same terms. Figures below are
from the recorded run of the README unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 11. The balance integrators wind up under any DC output, because the four sensed errors
       share Vout/81 that they cannot null (a 100 mV input at 12 dB read -358 mV against
       -396 mV).
     - critical
     - Each phase's error is its own divided drive against a star of the four divided drives,
       so the four errors sum to zero. A shared loop holds the mean of the four integrating
       nodes.
     - balance_dc rows at plus and minus full scale and zero, every corner and 40 samples
       (balance_hold_range, balance_output_range, balance_mean_move and their mismatch rows):
       all met, the node range 0.034 V or more, the output-pair share 0.29 or more and the mean
       move 1.99 mV at most against 2. A 20 us DC hold at typical (make dc_hold, commit 1dfbef6,
       with the mirror balance) kept every integrating node within 0.82 mV of its reference
       and the output within 0.001 mV over its last 10 us.
   * - 12. The balance integrating nodes float to a rail while en is low, so the output after
       a supply ramp depends on history.
     - serious
     - A reset shorts each balance integrating capacitor until about 0.5 us after nbias
       rises, with en low or with a supply ramp. The mirror and its precharge are gone, so
       nothing is left at a level that is not its own when the reset lets go.
     - balance_start (starts from each rail, history figure): 0 to 0.41 us against 0.5, and
       0.36 to 0.40 us at the worst crossing. power_up_error (supply ramp with en high,
       100 mV at 12 dB): -9.7 to 5.5 mV at three corners but 50.9 mV at slow_hot, where the
       ramp sinks' reference starts too slowly after the supply ramp; on the open list.
       Shorter ramp sinks met it at every corner but moved the balance rows (doc/notes.rst).
   * - 13. The main loop's margin is hidden behind the post filter, which cuts the step's
       overshoot at the pins.
     - serious
     - enable_step reads the step on the 2.5 ns average of the summing nodes too. The ugb_rc
       zero moved to about 26 MHz and the input pair shrank to 12u/0.5u.
     - loop_overshoot (at most 10 %, every corner): 1.7 to 4.7 %; it read 14.5 to 21.9 % before
       the change.
   * - 14. The PWM gain is set by parasitic capacitance, so it rises once wires and extraction
       are in.
     - serious
     - 90 fF cap_cmim on intp and intn with the ramp current raised to 17.2 uA, and a
       low-passed cross pair in pwm_ramp against the sinks' conductance.
     - pwm_gain (ramp bench, kpwm 5 to 7, every corner): 5.38 to 6.59 on the schematic. On
       the drawn and extracted unit (signoff/phase_unit.toml) kpwm reads 8.17 to 9.28 in the
       .ci/run of commit 4957de0, since the ramp nodes carry about 94 and 78 fF of wiring; on
       the open list.
   * - 15. balance_ringing excites one balance mode, and too briefly.
     - serious
     - A 10 fC kick into intp of phase 1 alone at 1.2 us, read for 2 us on means of eight
       periods.
     - balance_ringing (enable_step): 5.2 to 10.5 % against 15; balance_loop rows for both
       modes and the common mode: 90.6 degrees or more.
   * - 16. CI takes 83 to 87 minutes on 8 cores.
     - critical
     - trap with trtol 4, decks without the counter where test is low, shorter testcode, gains,
       tone12 and sweep12, each checked against the recorded run (doc/notes.rst).
     - Total CPU and wall time of the recorded run in the README: 4.5 CPU-hours and 41.2
       minutes on eight cores (4.9 and 58.8 in the run of commit ab049ba, 7.7 and 68.5 before
       the slicer and balance lost 56 transistors), over the budget and on the open list.
   * - 17. THD sits near the simulator's accuracy floor.
     - moderate
     - tone0 at typical with trap, trtol 1 and reltol 1e-4 reads -57.80 dBc against -57.69 with
       the settings in use.
     - The comparison in doc/notes.rst.
   * - 18. Gain and overshoot margins are thin before layout.
     - moderate
     - Loop gain raised by the ramp's cross pair, estimated wire loads on the long nets
       (netlist/wire_loads.spice), kept out of phase_unit so that LVS never reads them.
     - gain_12db (11.91 to 12.07 dB), function_typical (0.11 dB) and overshoot_0db (2.0 % or
       less), on the schematic; the extracted unit does not run in the whole circuit yet.
   * - 19. Checks that never run or gate (duty spread, headroom).
     - moderate
     - Rows of the project's own.
     - duty_spread (5 samples at slow_cold): 0.039 at most against 0.05 on the schematic unit
       (0.079 to 0.218 with the mirror balance), 0.0503 in sample 3 on the extracted unit of
       commit 6644d84, and 0.0467 at most on the extracted unit of commit 514fd21, whose
       extraction lists its devices in another order and so draws new samples (.ci/run of
       that commit); headroom (duties 0.05 and 0.95, every corner): -0.001 to 0.066 V
       against 0.1, on the open list.
   * - 20. A star taken from an attenuator that also ties to ground loses its zero sum.
     - serious
     - Each drive is divided locally (150 kohm over 50 kohm), and separate 200 kohm arms form
       the star, which feeds only capacitors and gates.
     - balance_dc at plus and minus full scale with 40 samples; balance_mean_move 1.99 mV at
       most against 2 (5.9 mV with the mirror balance).
   * - 21. The slow balance mode first undershoots 3.5 us after a disturbance, past any short
       window.
     - serious
     - AC loop gain of the averaged four-phase netlist broken at the integrating nodes in the
       patterns (+,-,+,-) and (+,0,-,0) and for the common-mode loop.
     - balance_margin_together, balance_margin_apart and balance_margin_common (at least 60
       degrees, every corner): 90.6 to 129.7 degrees.
   * - 22. 3 CPU-hours asks about 160 s per simulated microsecond.
     - serious
     - The budget is 4 CPU-hours and 40 minutes on 8 cores.
     - The recorded run's totals in the README.
   * - 23. The headroom bench at zero-signal ramp extremes is 0.09 V optimistic.
     - moderate
     - The headroom bench holds the integrator outputs at the ramp's far extreme for duties of
       0.05 and 0.95 with kpwm 5.
     - headroom: -0.001 V (balance output tail, slow_cold) to 0.066 V, on the open list. The
       bench now reaches the extreme it names (it stood 0.05 to 0.16 V short when it moved the
       virtual ground), and its post fails when the held difference misses the target.
   * - 24. A 15 % bound on the summing-node overshoot passes a loop with about 50 degrees.
     - moderate
     - The bound is 10 %.
     - loop_overshoot: 1.7 to 4.7 %.

Review of the drawn phase unit
------------------------------

The landed circuit was reviewed with its reduced extraction of the phase unit put into the
whole amplifier at the worst corners (commit b8521f0). The extracted unit now runs under every
whole-circuit row of signoff/newsa.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 10 38 30

   * - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 25. The drawn unit's PWM gain is 1.5 times the schematic's (kpwm 8.17 to 9.28), and at
       fast_cold the summing-node overshoot read 14.8 % and balance_ringing 16.3 %.
     - critical
     - The drawn wiring and devices alone hold about 265 fF on a ramp node, so XC1 and XC2 are
       the least drawable mim (1.6 um squares, 4 fF) and the ramp source and sink reference are
       11 % wider (19.1 uA). netlist/wire_loads.spice keeps only the routes between units, and
       the benches that run leaf schematics carry the drawn ramp-node wiring (unit_wiring).
     - pwm_gain on the drawn unit (phase_ramp): 5.86 to 6.34; on the schematic with its wiring
       (ramp): 5.88 to 6.67, within 1 % of each other; crossed fast-hot 5.38. Whole-circuit
       rows on the extracted unit in the .ci/run of commit 514fd21: loop_overshoot 3.47 to
       7.06 %, overshoot_0db 0.83 to 1.22 %, function -0.064 to 0.081 dB, thd_0db -44.4 to
       -51.6 dBc and bandwidth_12db 6.71 to 10.32 MHz; balance_ringing 5.40 and 8.67 % at
       slow_hot and typical, and 15.00 and 15.63 % at slow_cold and fast_cold, on the open list.
   * - 26. The balance margins are computed on a plant with the wrong gain and output
       conductance.
     - serious
     - The averaged plant takes each corner's kpwm from a replica ramp source and the drawn
       capacitance, and each unit's slope across the ramp from replicas held apart
       (benches/averaged_ramp.spice).
     - balance_margin_together, _apart and _common at every corner: 70.9 to 80.0, 65.9 to 84.8
       and 91.5 to 93.3 deg (`signoff sim`, doc/notes.rst, Averaged balance plant). The clocked kick in the together mode at slow_cold on the
       extracted unit (`make balance_kick`, before the ramp current was raised) crossed zero
       once and crept back with a 16.3 % undershoot, with no sign of a margin near 60 degrees.
   * - 27. Start-up is read against a level that is still moving, and the ramp sinks start last.
     - serious
     - Settling is read against each common mode's level after 2 us and up to the end of
       enable_step, a level that still drifts reads as not settled, and duties must hold their
       band for ten periods before the kick. A kick device charges nsink until it nears its
       level (pwm_ramp xm13 to xm15).
     - cm_settling and internal_settling on the extracted unit: 0.39 to 0.54 us and 0.74 to 0.99 us at
       the four corners. power_up_error and
       power_up_drift stay open, because the balance integrating nodes still settle over the
       bench's window (signoff/pending).
   * - 28. The extracted unit costs 2.2 to 4 times the schematic per simulated microsecond.
     - critical
     - layout/reduce_pex.py joins each drawn resistor's segments into one rppd (four sections
       on intp and intn), 121 rppd devices and 1,555 capacitors to 37 and 813 a unit.
     - tone12 at typical: 1.04 times the schematic's cost, gain within 0.003 dB, THD within
       0.48 dB and kpwm within 0.4 % of the unjoined extraction (doc/notes.rst, Resistor
       segments in the extracted unit); the README's table of CPU seconds per microsecond.
   * - 29. A DC input held at 12 dB stops the simulator ("trouble with node vcm").
     - serious
     - The vcm pin carried the sense pairs' gate charge behind 50 ohm. vcm_servo now has
       10 kohm and 0.5 pF on the reference side of its sense pairs.
     - The 3 us hold at typical now finishes (doc/notes.rst); `make dc_hold` on the extracted
       unit: the balance integrating nodes 2.8 to 3.3 mV
       under their reference and the held output 11.8 mV off the network gain, with
       -0.007 mV of drift over the last 10 us (commit e829291, README).
   * - 30. Metal5 capacitor plates wider than 10 um stand 0.5 um apart over more than 10 um
       against the 0.6 um of M5.f (four places), and the kit's KLayout deck reports nothing.
     - serious
     - Capacitors of a row stand 0.6 um apart (layout/lib.tcl, capgap). The deck runs M1.e,
       M1.f, Mn.e and Mn.f as a separation from the layer's own wide part, so
       layout/wide_space.py checks them from the kit's rule table.
     - make layout-space (in make test and make layout-drc): clean on all nine cells;
       tests/test_wide_space.py, with the planted tests/faults/capacitor_gap.patch found at
       its three places in phase_balance (doc/notes.rst, Capacitor plates closer than M5.f).

Headroom
--------

Findings 5, 19 and 23 ask for the saturation margin of every current source and tail. The
headroom bench (benches/headroom.sp) takes the operating point of one phase unit, the servo in
its network and the bias with the virtual ground held at 0.35 V and a bench current pushing the
integrator outputs to the ramp's far extreme for a duty of 0.05 or 0.95 with kpwm 5, both ramp
switches on, the cmfb held at its state for the duty's average, and the balance's drives and
star at that duty. Its post fails when the held difference misses the target by more than
5 mV. The headroom row holds the margin to 0.1 V at every corner and both duties. In the
recorded run every corner misses:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (V)
     - Next devices under 0.1 V
   * - typical
     - 0.066, ramp sink at the valley
     - cmfb sink 0.073, integrator load 0.094, servo sink 0.095
   * - slow_hot
     - 0.044, integrator cmfb tail
     - ramp sink 0.061, cmfb sink 0.069, balance output tail 0.074
   * - slow_cold
     - -0.001, balance output tail
     - integrator cmfb tail 0.053, balance common-mode tail 0.089
   * - fast_cold
     - 0.052, ramp sink at the valley
     - cmfb sink 0.061, integrator load 0.080, servo sink 0.086

The two duties give the same figures on the mirrored devices. The 40u/20u ramp sinks lifted
the ramp sinks from -0.031 to -0.081 V on the earlier cells to 0.052 V or more. The servo
sinks are now 6u/8u and keep 0.115 V or more. The balance's output tails run 2 uA from a
1.08 V supply at slow_cold, and the integrator's cmfb tails at 2.7 uA keep 0.044 V at
slow_hot. Cells that gave every device 0.103 V or more failed balance_ringing and
balance_mean_move (doc/notes.rst), so the row stays open with three groups to mend.

Crossed corners
---------------

The block benches ran at crossings that the locked corners leave out (`make crossed`,
records/crossed.toml): ss at 0 C and 1.32 V with wcs passives, ff at 85 C and 1.08 V with bcs
passives, sf and fs at 1.08 V and both temperatures, ff at 0 C and 1.32 V with wcs passives,
and ss at 85 C and 1.08 V with bcs passives, with the typical corner beside them. The first
run, on the cells of the recorded run of commit eee1c92, found the balance start at 1.49 us
from vss and 0.76 us from vdd at ff, 85 C and 1.08 V, and 0.52 to 0.58 us at four more
crossings, against 0.5 us. The balance without the mirror mends it. The table gives the
second run, on the final cells before the servo sinks went from 4u/8u to 6u/8u
(`signoff run records/crossed.toml -j 1`, 2026-12-20). No block stopped working.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst (crossing)
     - Met
   * - cmfb_phase_margin
     - at least 45 deg
     - 82.8 (ff, 85 C, 1.08 V)
     - yes
   * - servo_phase_margin
     - at least 45 deg
     - 55.3 (ff, wcs passives)
     - yes
   * - pwm_gain
     - 5 to 7
     - 4.975 (ff, 85 C, 1.08 V) to 6.86 (ss, 0 C, 1.32 V)
     - no
   * - balance_hold_range
     - at least 0.02 V
     - 0.018 (ff, 85 C, 1.08 V)
     - no
   * - balance_output_range
     - at least 0.2
     - 0.481 (ss, bcs passives)
     - yes
   * - balance margins, together, apart and common
     - at least 60 deg
     - 78.5 (ss, 0 C, 1.32 V)
     - yes
   * - balance_start_low, balance_start_high
     - at most 0.5 us
     - 0.36 and 0.40 us (sf, 0 C, 1.08 V)
     - yes
   * - offset without mismatch
     - within 15 mV
     - under 0.001 mV
     - yes
   * - headroom
     - at least 0.1 V
     - 0.018 V (ff, 85 C, 1.08 V)
     - no, as at the locked corners

signoff/crossed_fast_hot.toml holds the crossing at ff, 85 C and 1.08 V with bcs passives in
CI, with the balance start, the PWM gain and the balance hold range. The PWM gain follows the
supply, because the ramp current comes from nbias while kpwm is 2 vdd over the ramp, so this
crossing sits at the bottom of its window. It read 4.975 in the table's run and 5.38 since the
ramp was set for the drawn wiring (ramp, `signoff sim signoff/crossed_fast_hot.toml`), and the
start is met there. The balance hold range still misses and is on the open list. The headroom misses at every corner and stays on the open list
of the locked rows.
