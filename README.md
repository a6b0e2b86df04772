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
`signoff`) with kit resistors and capacitors and estimated wire loads. The run that made each figure
is named in the last column; `sim BENCH` is `signoff sim signoff/martemp.toml BENCH --corner tt`,
and CI is the whole `signoff run signoff/martemp.toml` in `.ci/run`.

| row | limit | figure (schematic) | run |
|---|---|---|---|
| function_tt, fast / low power | within 5.0 C | -0.68 C / -0.36 C | sim function |
| slope, fast / low power, tt | 4.975-5.025 mV/K | 5.0011 / 5.0019 mV/K | sim slope |
| supply_shift, tt | within 0.25 C | 0.004 C / 0.002 C | sim psr |
| wake_fast / wake_lp, tt | 40 us / 400 us | 24.3 us / 109.8 us | sim wake |
| idd_fast / idd_lp | 130 uA / 30 uA | 74.2 uA / 23.1 uA | sim idd |
| loop_pm, fast / low power, tt | 45 deg | 70.5 deg / 76.4 deg | sim loopstab |
| buffer_pm, fast / low power, tt | 45 deg | 90.3 deg / 68.9 deg | sim bufstab |
| noise (stretch, estimate), tt | 0.02 C rms | 0.039 C rms | sim noise |

The rows that are not met, with their best figures and reasons, are listed in `signoff/pending`,
which CI prints.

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
* CI wall time: see the last line of `.ci/run`'s output.
