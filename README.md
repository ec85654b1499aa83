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

```
          rin (g1:g0)          rf
  inp ---/\/\/---+------------/\/\/-----------+ sump --[post_filter]-- outp --[switch]-- 1 pF
                 | vgp    vcm_servo           |
  phase unit k = 0..3                         |
    integrator -> slicer -> class_d --rout----+            (p side shown)
      ^  ^  ^                 |
      |  |  +-- pwm_ramp (ph k, ph k+2)       +-- tap k --> test_counter --> tdo
      |  +----- ugb_rc to intn of phase k+2
      +-------- phase_balance (own rout voltage)
```

## Results

<!-- results: written by python3 -m newsa.results -->
<!-- end of results -->

## Use

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, builds the d_cosim library of the test counter and runs the tone0 bench at the typical corner |
| `make test` | runs the measurement tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make plots` | redraws the PNG plots in doc/ from the last full run |

The project needs `signoff`, the sign-off command installed on the design machines, besides
ngspice, xschem, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. A run is signed off only
when the last line that `signoff run` prints is `SIGNOFF PASS`. `SIGNOFF OPEN` means that
every failure is on the open list in signoff/pending.

## Files

| Folder | Content |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| netlist/ | phase_unit, newsa_core and newsa, hand-written SPICE above the leaf cells |
| rtl/ | the test counter in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of signoff/newsa.toml |
| newsa/ | measurement module, bench post-processing and plots |
| signoff/ | the configuration, the locked limits and the open list |
| tests/ | tests of the measurement code |
| doc/ | design review table, design notes, plots |
