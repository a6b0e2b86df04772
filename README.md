# martemp

martemp is an analog die-temperature sensor IP for CMOS image sensors on IHP SG13G2. It gives the
column ADC a buffered voltage VOUT = 5.00 mV/K x T (1.166 V at -40 C, 1.501 V at 27 C, 1.891 V at
105 C) into its 2 pF sampling capacitor. A PTAT core of npn13G2 diodes sets the slope, and a
chopper-stabilised two-stage amplifier closes its loop, so the amplifier's offset does not set the
error. The analog supply is 3.0-3.6 V on sg13_hv MOS, the controls come from a 1.08-1.32 V domain,
and the sensor is specified from -40 to 105 C. SPEED selects fast mode (read once per frame) or
low-power mode (standby monitoring), and EN powers it down.

This is release 0.1: the whole sensor on transistors (schematic), working at the typical corner in
both speeds. The control logic, the drawn core and the model come later.

## Block diagram

```
 VDDD domain              VDD domain (sg13_hv)
 CLK ── lvlshift ── CLKH ── clkgen ── P1 P1B P2 P2B (input chopper), Q QB (output chopper)
 EN ─── lvlshift ── ENH ENHB ─── every analog cell (power-down)
 SPEED─ lvlshift ── FASTH FASTHB ─ bias (x8 currents), rcfilt (corner)

        startup ──► PG, PCAS                      chopamp: INP ◄ VB, INN ◄ VAM
                     │                                      OUT ─► PG
                     ▼
        ptat: cascoded PMOS legs A : B : O = 8 : 1 : 8, one bias leg
              A: Q1 (K1 = 1 unit)          VA ── RM (rsil) ── VAM
              B: R1 (rsil) + Q2 (8 units)  VB
              O: R2 (rsil + rppd trim) ──► VPTAT ── rcfilt ── buffer ──► VOUT ── 2 pF ADC sample
        bias: PB (amplifier and buffer currents), PCAS (mirror cascodes)
```

## Results

Every figure is from the schematic (leaf cells netlisted by xschem, simulated in ngspice through
`signoff`) with kit resistors and capacitors and estimated wire loads. Unless the last column names
another run, the figure comes from the whole `signoff run signoff/martemp.toml` of 2026-12-25 on
the sources of this release (what CI runs); "worst" is the worst over the three corners tt, ss_cold
and ff_hot. `sim BENCH` is `signoff sim signoff/martemp.toml BENCH --corner tt`.

| row | limit | figure (schematic) | run |
|---|---|---|---|
| function_tt, fast / low power | within 5.0 C | -0.45 C / -0.44 C | signoff run |
| function_corners | within 5.0 C | tt -0.45 / -0.44 C, ss_cold -0.53 / -0.28 C; ff_hot stopped in the simulator | signoff run; pending |
| slope, worst | 4.975-5.025 mV/K | 4.9994 to 5.0047 mV/K | signoff run |
| temp_error, worst | within 5.0 C | 30.45 C (ff_hot, 105 C): K1 = 1 in this first cut | signoff run; pending |
| chop_offset, tt, fast / low power | within 60 uV | -260 / -151 uV mean, 392 / 201 uV with 3 sigma, on the runs that ended | signoff run; pending |
| frozen_offset (reported), tt, fast / low power | DR4: 4 mV | 2.07 / 1.57 mV, \|mean\| + 3 sigma, on the runs that ended | signoff run |
| ripple, worst | 2.5 mV | 1.22 mV (ff_hot, low power), on the runs that ended | signoff run; pending |
| wake_fast / wake_lp, tt | 40 us / 400 us | 31.7 us / 111.6 us; ff_hot stopped in the simulator | signoff run; pending |
| idd_fast / idd_lp, tt | 130 uA / 30 uA | 72.5 uA / 22.9 uA | signoff run |
| supply_shift, worst | within 0.25 C | 0.008 C | signoff run |
| loop_pm, worst | 45 deg | 66.0 deg | signoff run |
| buffer_pm, worst | 45 deg | 67.4 deg | signoff run |
| hbt_junction, worst | 1.5 V | 0.861 V | signoff run |
| startup, worst | 0.95-1.05 | 0.997 to 1.001 on the runs that ended | signoff run; pending |
| noise (stretch, estimate), worst | 0.02 C rms | 0.047 C rms | signoff run |
| chop_window (the project's own row): P1 - P2 windows, CLK at 45 % and 55 % duty | within 2 ns | 0.32 to 0.36 ns; one ff_hot run stopped in the simulator | CI run; pending |
| the same inside chopofs, CLK at 45 % duty, worst | within 2 ns | -0.05 to 0.49 ns | signoff run (chopofs) |

Runs that stop with "timestep too small" in the kit's npn13G2 model give no figure: 38 of 120
chopofs runs, 11 of 60 ripple runs and a few wake-up and start-up runs (the design note "Clocked
transients stopping on the mismatch samples"). Every row that is not met or not measured is listed,
with its best figure and reason, in `signoff/pending`, which CI prints; the verdict of the whole
run is SIGNOFF OPEN (CI on a clean clone, 2026-12-25), not SIGNOFF PASS.

Run time: `.ci/run` on a clean clone took 3078 s (51 minutes) on 8 cores, of which the signoff run
took 3054 s (an earlier clean-clone run took 3351 s). On a 2-core machine it would take about three
hours.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 3.0-3.6 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| VDDD | supply | 1.08-1.32 V | supply of the level-shifter inputs |
| EN | in | VDDD | 1 runs the sensor, 0 powers it down (every bias off, VOUT pulled to VSS) |
| SPEED | in | VDDD | 1 fast mode, 0 low-power mode |
| CLK | in | VDDD | chip clock at twice the chopper frequency: 2 MHz in fast mode, 250 kHz in low-power mode; any duty cycle |
| VOUT | out | VDD | 5.00 mV/K x T into the ADC's 2 pF sampling capacitor |

With VDD present and VDDD absent, every level shifter holds its output low, so the sensor stays
powered down. In power-down the supply current is leakage (about 60 nA at 27 C) plus the dynamic
current of the clock level shifter while CLK keeps running (1.6 uA at 2 MHz).

## Use

Build the netlists and run the sensor at the typical corner in both speeds (prints VOUT and its
temperature error):

    make netlists
    make run

Run the tests of the measurement scripts:

    make test

Sign off the whole configuration (what CI runs):

    signoff run signoff/martemp.toml

## Tools

| tool | use |
|---|---|
| xschem | leaf schematics, netlisted into `build/xschem/` |
| ngspice | every testbench, with the IHP SG13G2 models under `$PDK_ROOT` |
| signoff | the project's sign-off command; only its last line `SIGNOFF PASS` is signed off |
| Python 3 with numpy, pytest | measurement scripts in `meas/` and their tests |

`signoff` runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch
samples where a row asks for them, and holds each figure to the specification's limits. Its last
line is `SIGNOFF PASS`, `SIGNOFF OPEN` (everything that failed is on the pending list) or
`SIGNOFF FAIL`. Only `SIGNOFF PASS` is signed off.

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | leaf schematics: ptat, chopamp, startup, bias, rcfilt, buffer, clkgen, lvlshift |
| `spice/` | `martemp.spice`, the hand-written top level with estimated wire loads, and `cells.spice` |
| `benches/` | one ngspice testbench a row family, and the fixtures they share |
| `meas/` | slope, ripple and settling measurements that the benches call |
| `signoff/` | `martemp.toml`, the copied limits and `pending` |
| `tests/` | pytest for `meas/`; `cases/` inputs, `faults/` planted-bug patches |
| `doc/` | design review, design notes |

## Design notes

* The rppd trim share of R2 (26.5 um of rppd against 17.07 mm of rsil, 5.5 %) is set for the
  first-cut array of K1 = 1 at tt and must be tuned again on the final array.
* chopofs and ripple start at the sensor's operating point (EN high from the first instant) instead
  of a simulated wake-up, so that they simulate as few clock edges as they can; wake, function,
  startup and hbtv start from power-down or zero state.
* `doc/` holds the project's design review (each case of both reviews, its fix and the run that
  covers it) and a short note on each design failure met so far, with its cause and fix: "Load mirror outside the
  output chopper", "Chopper input charge on VB", "Clocked transients stopping on the mismatch
  samples", "Start-up relaxation without the Miller preset" and "Design failures in clkgen and
  lvlshift".
