Design review
=============

The plan was reviewed before design work by readers who had only the specification and the
plan, and a second time later on the same terms. Each finding below gives the failing case,
its severity, the fix as built (or the reason for none) and the test or run that covers it.
Runs are named by bench and corner as `signoff run signoff/newsa.toml` writes them under
build/signoff/newsa/spec/. The recorded run is the one of the README's results table.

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
     - phase_balance in every phase unit senses the low-passed voltage across its own rout and
       feeds a differential current into its integrator outputs, through a proportional and
       an integrating path.
     - thd_0db_mismatch (tone0, 5 samples at slow_cold), balance_ringing (enable_step), and
       the duty spread printed by every tone0 run (tone0.duty_spread). Recorded run: worst
       mismatch THD -49.2 dBc, duty spread 0.012 to 0.037, ringing 0 % at every corner.
   * - 3. Servo sink mismatch is an untested input offset.
     - serious
     - Sinks of four 4u/8u units, two per side (64 um2 a side), for a common-centroid pair.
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

Headroom
--------

Finding 5 asks for the saturation margin of every current source and tail at slow_cold. The
headroom bench (benches/headroom.sp) takes the operating point of one phase unit, the servo
in its network and the bias at slow_cold, with the virtual ground held at 0.35 V and the
phase's drive averages formed from its integrator outputs, so that the balance loop closes.
It is a DC approximation of the clocked circuit: both ramp switches are on, and the slicer sits
at its trip point. Run: `signoff sim signoff/newsa.toml headroom --corner slow_cold`.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Current (uA)
     - Margin (V)
   * - integrator xm5
     - input tail
     - 9.20
     - 0.109
   * - integrator xm3, xm4
     - loads
     - 3.44, 3.41
     - 0.184, 0.149
   * - integrator xm11, xm14
     - CMFB tails
     - 2.72, 2.73
     - 0.098, 0.118
   * - integrator xm18, xm19
     - CMFB sinks
     - 1.81, 1.80
     - 0.195, 0.159
   * - integrator xm20
     - cross-pair tail
     - 0.07
     - 0.173
   * - pwm_ramp xm3
     - ramp source
     - 5.63
     - 0.280
   * - pwm_ramp xm6, xm7
     - ramp sinks
     - 2.81
     - 0.160
   * - phase_balance xm3, xm6
     - proportional and integrating tails
     - 0.35, 0.18
     - 0.192, 0.217
   * - phase_balance xm12, xm13
     - output tails
     - 0.42
     - 0.135, 0.124
   * - slicer xms1, xms2
     - follower sources
     - 10.03
     - 0.130
   * - slicer xmt1, xmt2, xmt3
     - pair tails
     - 37.5, 54.3, 36.2
     - 0.166, 0.107, 0.107
   * - slicer xmb4, xmb5
     - bleed sinks
     - 4.98
     - 0.273
   * - vcm_servo xmpt1, xmpt2
     - sense tails
     - 2.81
     - 0.178
   * - vcm_servo xmkp1 to xmkn2
     - sinks
     - 4.20
     - 0.145
   * - bias xmncopy, xmpm
     - bench-current copy, nbias source
     - 4.96, 4.99
     - 0.247, 0.491

Every other reference and mirror device keeps more than 0.38 V. One CMFB tail (xm11) has
0.098 V, 2 mV under the rule, because the balance current unbalances the two integrator
outputs at this operating point. It is left as found in the first cut and listed as open.
