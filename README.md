# NEWSA

NEWSA is a fully differential, inverting programmable-gain amplifier for the housekeeping
channel of a power-management chip. It drives the chip's SAR ADC at 0, 6 or 12 dB from a
1.08 to 1.32 V supply, on IHP SG13G2 with sg13_lv MOS, rppd resistors and cap_cmim capacitors.

The amplifier is a switched-mode operational amplifier in a resistive feedback loop. Four
phase units share one virtual ground. Each integrates the error there, compares it with its
own triangular ramp in a continuous-time slicer and drives the summing node through a class-D
inverter and its own resistor. The summing node carries the average of four pulse-width
modulated streams, 90 degrees apart at 100 MHz, and a two-section RC filter outside the loop
removes their 400 MHz ripple before the ADC's sampling switch. A production-test counter
counts the slicer stream of one phase and shifts out a 6-bit code.

The main loop fixes only the mean of the four duties, so each phase unit holds its own duty to
the others with a slow balance loop. Each class-D drive is divided locally to a quarter of the
supply, and equal rppd arms join the four divided drives in a star that loads nothing but
capacitors and gates. A phase's error is its own divided drive against the star, so the four
errors sum to zero at every input, DC and full scale included. A shared common-mode loop holds
the mean of the four integrating nodes, and a reset holds them at their reference until about
0.5 us after the bias current is up, whether en rises or the supply ramps with en high.

```
          rin (g1:g0)          rf
  inp ---/\/\/---+------------/\/\/-----------+ sump --[post_filter]-- outp --[switch]-- 1 pF
                 | vgp    vcm_servo           |
  phase unit k = 0..3                         |
    integrator -> slicer -> class_d --rout----+            (p side shown)
      ^  ^  ^                 |
      |  |  +-- pwm_ramp (ph k, ph k+2)       +-- tap k --> test_counter --> tdo
      |  +----- ugb_rc to intn of phase k+2
      +-------- phase_balance (own drive against the star of four)
```

## Results

Every figure below is for both inputs at a common mode of 0.35 V, the vcm level, with 10 uA
into ibias; the whole-circuit benches feed each input through 50 ohm. The vcm servo only
sinks current, so the inputs must not sit below the vcm level, where they pull the virtual
ground down. At 12 dB the gain falls as the input common mode rises, and at slow_hot it misses
its 11.7 dB limit with the inputs at 0.6 V. Every bias is mirrored from ibias, so with 20 uA
into ibias the power misses its 4 mW limit at typical.

<!-- results: written by python3 -m newsa.results -->
Worst figure of each row at each corner, from `.ci/run on a clean clone of commit 4e9e41f with an empty HOME (signoff run signoff/newsa.toml), 2026-12-24 05:04 to 05:48 UTC` (values.csv of that run; mismatch rows give their statistic where the run reports one).

| Row | Limit | Unit | typical | slow_hot | slow_cold | fast_cold | From | Met |
|---|---|---|---|---|---|---|---|---|
| gain_12db | 11.7 to 12.3 | dB | 11.99 | 11.77 | 11.87 | 12.16 | extracted unit | yes |
| thd_0db | at most -40 | dBc | -51.57 | -51.63 | -48.54 | -44.42 | extracted unit | yes |
| thd_0db_mismatch | at most -40 | dBc |  |  | -45.69 |  | extracted unit | yes |
| bandwidth_12db | at least 5 | MHz | 8.547 | 6.709 | 8.03 | 10.32 | extracted unit | yes |
| overshoot_0db | at most 15 | % | 0.9171 | 1.013 | 0.8298 | 1.216 | extracted unit | yes |
| offset | -15 to 15 | mV |  |  | 3.766 |  | schematic | yes |
| offset_total | -15 to 15 | mV |  |  | 6.472 |  | schematic | yes |
| power | at most 4 | mW | 2.839 |  |  |  | extracted unit | yes |
| test_code_rise | at least 3 | counts | 5 | 5 | 5 | 6 | extracted unit | yes |
| test_code_fall | at least 3 | counts | 5 | 6 | 6 | 4 | extracted unit | yes |
| cm_settling | at most 2 | us | 0.4488 | 0.543 | 0.4068 | 0.3944 | extracted unit | yes |
| internal_settling | at most 2 | us | 0.8232 | 0.9906 | 0.8108 | 0.7448 | extracted unit | yes |
| function | -0.3 to 0.3 | dB | 0.003631 | -0.06449 | -0.03661 | 0.08113 | extracted unit | yes |
| function_typical | at most 0.3 | dB | 0.1452 |  |  |  | extracted unit | yes |
| cmfb_phase_margin | at least 45 | deg | 88.28 | 89.38 | 93.29 | 85.65 | schematic | yes |
| servo_phase_margin | at least 45 | deg | 69.3 | 76.14 | 69.63 | 64.66 | schematic | yes |
| balance_ringing | at most 15 | % | 8.671 | 5.402 | 15 | 15.63 | extracted unit | no |
| model_agreement | at most 0.3 | dB |  |  |  |  |  | not run |
| model_sndr | at least 50 | dB |  |  |  |  |  | not run (stretch) |
| logic_bench | at most 0 | failures |  |  |  |  |  | not run |
| logic_reset | at most 0 | outputs |  |  |  |  |  | not run |
| logic_route | at most 0 | violations |  |  |  |  |  | not run |
| logic_setup_slack | at least 0 | ns |  |  |  |  |  | not run |
| logic_hold_slack | at least 0 | ns |  |  |  |  |  | not run |
| headroom | at least 0.1 | V | 0.05987 | 0.04389 | -0.00063 | 0.04618 | schematic | no |
| duty_spread | at most 0.05 |  |  |  | 0.04665 |  | extracted unit | yes |
| balance_hold_range | at least 0.02 | V | 0.1079 | 0.0893 | 0.08217 | 0.1202 | schematic | yes |
| balance_hold_range_mismatch | at least 0.02 | V | 0.08544 | 0.07049 | 0.06356 | 0.09309 | schematic | yes |
| balance_output_range | at least 0.2 |  | 0.4864 | 0.4805 | 0.4828 | 0.4907 | schematic | yes |
| balance_output_range_mismatch | at least 0.2 |  | 0.4412 | 0.4424 | 0.4419 | 0.4222 | schematic | yes |
| balance_mean_move | at most 2 | mV | 0.1073 | 0.1071 | 0.1106 | 0.2257 | schematic | yes |
| balance_margin_together | at least 60 | deg | 77.31 | 75.99 | 70.91 | 79.99 | schematic | yes |
| balance_margin_apart | at least 60 | deg | 79.36 | 76.99 | 65.94 | 84.77 | schematic | yes |
| balance_margin_common | at least 60 | deg | 92.05 | 92.23 | 93.31 | 91.48 | schematic | yes |
| balance_start_low | at most 0.5 | us | 0 | 0 | 0 | 0 | schematic | yes |
| balance_start_high | at most 0.5 | us | 0 | 0 | 0.3882 | 0 | schematic | yes |
| power_up_error | -10 to 10 | mV | -5.909 | 7.698 | 4.447 | -10.99 | extracted unit | no |
| power_up_drift | -1 to 1 | mV | -2.818 | -14.65 | -6.543 | -1.403 | extracted unit | no |
| balance_start_history | at most 10 | mV | 0.1195 | 0.1773 | 0.09973 | 0.08221 | schematic | yes |
| loop_overshoot | at most 10 | % | 4.444 | 3.47 | 4.931 | 7.06 | extracted unit | yes |
| pwm_gain | 5 to 7 | V/V | 6.142 | 6.276 | 6.673 | 5.884 | schematic | yes |
<!-- end of results -->

Every whole-circuit row runs on the reduced extraction of the drawn phase unit, with the rest
of the core netlisted from its xschem leaf cells and junction areas from the kit. The From
column says "extracted unit" for the rows of benches whose deck holds the phase unit that
signoff/newsa.toml gives a layout, where signoff's values.csv writes "schematic" while its notes
name only bias, vcm_servo, gain_network and post_filter as simulated without layout. Block benches run the leaf schematics, with the
drawn ramp-node wiring of the unit as estimated capacitors (netlist/wire_loads.spice). The rows
below the logic rows are the project's own, from signoff/newsa.toml. Offset rows give the mean
plus three sigma of 40 samples.

Rows that miss are on the open list in signoff/pending, each with its figure and the attempts
made: balance_ringing at slow_cold and fast_cold, the headroom at the ramp extremes,
power_up_error at fast_cold and power_up_drift at every corner, because the balance
integrating nodes are still settling when power_up reads the held output. The logic and model
rows are not built yet. duty_spread is met at 0.0467 in the worst of its five mismatch samples
at slow_cold. The extraction of the present layout lists its devices in another order than
that of commit 6644d84, where the capacitors stood 0.1 um closer, so the samples are new
draws, and the same row read 0.0503 in sample 3 there; most of the departure is the balance's
integrating path still settling from the deck's start (doc/notes.rst). The same run gave
SIGNOFF OPEN for signoff/crossed_fast_hot.toml, where the balance start and the PWM gain
(5.376) are met and the balance hold range (0.0182 V) misses, and SIGNOFF PASS for
signoff/phase_unit.toml, with DRC clean in the kit's deck, LVS match, the planted layout fault
caught and kpwm 5.863 to 6.337 on the extracted unit; `make layout-space` in the same run found
the wide-line spacing rules clean on every block. Every configuration's failures are on the
open list, and .ci/run exited 0. The typical tone0 spectrum in doc/tone0_spectrum.png is from an earlier run
on the schematic unit.

A 100 mV input held for 20 us at 12 dB at typical on the extracted phase unit (`make dc_hold`,
run on commit e829291, whose circuit differs from the final one only in capacitors drawn 0.1 um
closer together) kept the four balance integrating nodes
2.8 to 3.3 mV under their reference over the last 10 us and the held output at -407.8 mV,
against -396.0 mV from rf, rin and the 50 ohm source. It drifted by -0.007 mV between the first
and last quarters of that window. The settled error of -11.8 mV is outside the 10 mV of
power_up_error, which its 1.2 us bench reads before the output has settled. The run took
9,005 s of analysis, 451 s per simulated microsecond.

### Simulation time

The recorded run (`.ci/run` above, eight single-thread runs at a time on eight cores, with no
other run of the project on the machine) took 18,827 CPU seconds (5.2 CPU-hours) and 43.6
minutes of wall time, including the build, the three configurations side by side and the
planted faults. The whole-circuit runs on the extracted phase unit took about 16,200 of them
(wall_s_per_us times the simulated time of each run). This is within the 50 minutes on eight
cores and 5 % over the 5 CPU-hours, and a two-core machine, where 3 CPU-hours is the most that
lands within the 120 minutes of CI, cannot finish it (it would need about two and a half hours).
Two more runs of the same circuit took 5.6 CPU-hours and 46.7 minutes (commit 514fd21) and, with
the capacitors 0.1 um closer, 5.1 CPU-hours and 42.0 minutes (commit df40c46). The run of
commit 6644d84, whose circuit is that of df40c46, took 12.0 CPU-hours and 104.0 minutes at 524
to 1011 s per simulated microsecond, which points at the host's load during that run rather
than the circuit. The run on the schematic unit (commit 4957de0) took 4.5 CPU-hours and 41.2 minutes.
Every whole-circuit bench prints wall_s_per_us, the wall time of its ngspice run per simulated
microsecond, which is its CPU time per microsecond since each run has one thread:

| Bench | Simulated time (us) | Runs | Wall s per us |
|---|---|---|---|
| tone0 | 2.3 | 9 | 262 to 308 |
| tone12 | 1.2 | 4 | 254 to 415 |
| sweep12 | 1.25 | 4 | 246 to 374 |
| enable_step | 3.2 | 4 | 228 to 348 |
| testcode | 1.46 | 4 | 257 to 380 |
| gains | 3.3 | 1 | 293 |
| power_up | 1.2 | 4 | 221 to 304 |

The same benches read 213 to 319 s per microsecond on the schematic unit in the run of commit
4957de0, and tone12 at typical read 444 s on the extracted unit against 429 s on the schematic
side by side under the same load (doc/notes.rst, Resistor segments in the extracted unit).

Half of ngspice's time goes to the PSP evaluation of the transistors, so the cost follows
their number (484 in the amplifier) times the Newton iterations. In the recorded run tone0
alone took about 5,800 CPU seconds over its nine runs. The simulator settings
(trap with trtol 4) and the bench lengths were each checked against a recorded run, and the
options and clock sources tried since gave no gain within tolerance (doc/notes.rst, Simulator
settings and bench lengths). The phase unit's own extraction cut its three phase_ramp runs
from 1,964 to 189 seconds.

## Layout

The blocks are drawn by the Tcl scripts in layout/, with Magic and the kit's device generators,
and built into build/layout/. No GDS is committed. Devices stand bottom-aligned in rows, NMOS
over a substrate tap strip and PMOS in an nwell with its own tap strip, tied to the bulk of its
devices. Gates and the upper ends of resistors go up on Metal2 into the channel above their row,
and sources, drains, taps and lower ends go down into the channel below. Channels hold Metal3
tracks, and a net that spans several channels, or is a port, has a Metal4 trunk. The vdd and
vss tracks and trunks are 0.8 um wide, every other wire is 0.2 um. Ports end on Metal4 at the
top edge of the block, numbered in the schematic's order. Long rppd resistors are straight
segments in series joined by their own tracks, and matched resistors have their segments
interleaved. The phase unit places its blocks in two rows that face one channel, the upper row
turned upside down, and joins their ports on Metal5 tracks in that channel. intp and intn get
tracks of their own with vss and vdd between them.

| Cell | Size (um) | Area (um2) | DRC | LVS |
|---|---|---|---|---|
| slicer | 32.94 x 52.56 | 1731 | clean | match |
| class_d | 6.56 x 21.97 | 144 | clean | match |
| integrator | 65.16 x 64.82 | 4223 | clean | match |
| integrator_pair | 10.09 x 9.63 | 97 | clean | match |
| pwm_ramp | 164.09 x 67.88 | 11138 | clean | match |
| ramp_sinks | 163.99 x 15.79 | 2590 | clean | match |
| ugb_rc | 31.94 x 31.15 | 995 | clean | match |
| phase_balance | 119.20 x 109.12 | 13007 | clean | match |
| phase_unit | 221.29 x 197.60 | 43728 | clean | match |

Sizes are the bounding boxes that `make layout` prints, and the checks are those of
`make layout-drc` and `make layout-lvs`, on the final commit. The kit's KLayout deck runs the
spacing rules beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f) as a two-layer separation
between a layer and its own wide part, which reports nothing for metal5 plates wider than
10 um drawn 0.5 um apart, against the 0.6 um of M5.f. layout/wide_space.py checks those
rules from the kit's rule table on every block, in `make layout-drc` and in `make test`, and
the DRC column counts both. Capacitors stand 0.6 um apart (doc/notes.rst, Capacitor plates
closer than M5.f); tests/test_wide_space.py draws phase_balance from a copy with a planted
fault (tests/faults/capacitor_gap.patch, capacitors 0.5 um apart) and the check must find
its three M5.f places. signoff/phase_unit.toml checks
the phase unit again in signoff (DRC in the kit's KLayout deck, LVS, C extraction and the PWM
gain of two extracted units on the phase_ramp bench), with a planted layout fault
(tests/faults/phase_unit_swapped_finger.patch, one finger of the input pair on the other gate)
that LVS must catch.

The slicer's first pair is one row of four fingers in the order xm11, xm12, xm12, xm11 around
two shared tail strips. integrator::input_pair draws the integrator pair as twins of fingers
that share a drain strip, in the order A B B A between tail strips, so that intp and intn get the
same number of drain strips, with a dummy finger at each end whose drain, gate and source are on
tail. The centroid is exact when ng is a multiple of 4. pwm_ramp::ramp_sinks splits each sink
into four fingers a side in the order A B B A A B B A. Both procedures take their sizes as
arguments and are checked in cells of their own against layout/integrator_pair.spice and
layout/ramp_sinks.spice. Each block keeps its device sizes in one table at the top of its file.
netgen keeps shorted devices and signoff drops them, so layout/lvs_schematic.py writes the
schematic that each of them reads, with and without the drawn dummies.

signoff/phase_unit.toml simulates the project's own extraction, build/layout/phase_unit.pex.spice,
which layout/reduce_pex.py makes from Magic's flat netlist: each rppd body, which Magic leaves as
a node with only capacitors on it, is folded into its resistor's two ends, and parallel fingers
are joined. This made the phase_ramp bench more than ten times faster (48 to 66 s a corner
against 590 to 950 s). The series segments of each drawn resistor are then joined into one
device of the summed length, and the resistors on intp and intn into four sections each,
which takes a unit from 121 rppd devices to 37 and from 1,555 capacitors to 813. tone12 at
typical then costs 1.04 times as much as on the schematic unit, against 1.72 unjoined, with
the gain within 0.003 dB and kpwm within 0.4 % of the unjoined extraction (doc/notes.rst,
Resistor segments in the extracted unit).

The phase unit is a first cut. It covers about 43,700 um2 against the 6000 um2 of the plan,
which is on the open list. Its ramp nodes carry about 265 fF each of devices and drawn wiring,
so the ramp capacitors are the least drawable mim and the ramp current is set for kpwm near 6
(doc/notes.rst, Ramp capacitors against the drawn wiring and Ramp current for kpwm near 6).
Every whole-circuit bench of signoff/newsa.toml runs on the extracted unit through the phase
unit's layout key, while the block benches run the leaf schematics with the drawn ramp-node
wiring as estimated capacitors (netlist/wire_loads.spice, unit_wiring). Inner nets of each
drawn block carry their schematic names as labels on their metal3 tracks, so that benches can
probe them on the extraction as on the schematic.

Magic writes rppd without EXTBlock (111/0), so layout/fix_gds.py adds it to each resistor
cell and fills the gaps narrower than 0.31 um between resistors in the top cell.

doc/phase_unit_layout.png shows the phase unit as drawn, built by `make layout-plot` from
build/layout/phase_unit.gds: phase_balance, the slicer and the integrator in the lower row, and
pwm_ramp, ugb_rc and the two class_d drivers upside down in the upper row.

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, builds the d_cosim library of the test counter and runs the tone0 bench at the typical corner |
| `make test` | runs the measurement and layout-check tests, the wide-line spacing check of the blocks (`make layout-space`), then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make plots` | redraws the PNG plots in doc/ from the last full run |
| `signoff sim signoff/newsa.toml headroom --corner slow_cold --at duty=0.95` | prints the saturation margin of every current source and tail at the ramp's far extreme for that duty |
| `make crossed` | runs the block benches at crossed corners (records/crossed.toml) and prints their table; not part of CI |
| `make dc_hold` | holds a 100 mV input at 12 dB for 20 us at typical on the extracted phase unit (records/long.toml), too long for CI |
| `make integrator_gain` | prints the in-circuit integrator gain of a clocked phase unit and of the averaged unit of balance_dc and balance_loop at the four corners (records/long.toml), a record outside CI |
| `make balance_kick` | kicks the four balances in the together pattern on the whole amplifier at slow_cold (records/long.toml), read by hand against balance_margin_together, a record outside CI |
| `make layout` | draws the blocks of the Layout section and the phase unit in Magic into build/layout/, with the phase unit's reduced extraction |
| `make layout-drc` | runs the wide-line spacing check and the kit's KLayout DRC deck on each GDS, on one thread and without the density rules, which need the chip's fill |
| `make layout-space` | checks M1.e, M1.f, Mn.e and Mn.f, the spacing rules beside wide metal lines, on each GDS with layout/wide_space.py |
| `make layout-plot` | redraws doc/phase_unit_layout.png from the phase unit's GDS |
| `make layout-lvs` | extracts each block with Magic and compares it with its netlist in netgen |

The project needs `signoff`, the sign-off command installed on the design machines, besides
ngspice, xschem, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. A run is signed off only
when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
every failure is on the open list in signoff/pending.

## Files

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| layout/ | Magic Tcl that draws the blocks, the EXTBlock fix-up of its GDS, the wide-line spacing check, the LVS schematic writer, the reduction of the extracted netlist and a net capacitance summary |
| netlist/ | phase_unit, newsa_core and newsa, hand-written SPICE above the leaf cells |
| rtl/ | the test counter in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of signoff/newsa.toml |
| newsa/ | measurement module, bench post-processing and plots |
| signoff/ | the configurations (the amplifier, the drawn phase unit, one crossed corner), the locked limits and the open list |
| records/ | configurations of the runs recorded outside CI: crossed corners, the 20 us DC hold, the integrator gain against the averaged plant and the together-mode balance kick |
| tests/ | tests of the measurement and layout-check code, and in tests/faults/ the planted faults |
| doc/ | design review table, design notes, plots |
