# martemp

martemp is an analog die-temperature sensor IP for CMOS image sensors on IHP SG13G2. It gives the
column ADC a buffered voltage VOUT = 5.00 mV/K x T (1.166 V at -40 C, 1.501 V at 27 C, 1.891 V at
105 C) into its 2 pF sampling capacitor. A PTAT core of npn13G2 diodes sets the slope, and a
chopper-stabilised two-stage amplifier closes its loop, so the amplifier's offset does not set the
error. The analog supply is 3.0-3.6 V on sg13_hv MOS, the controls come from a 1.08-1.32 V domain,
and the sensor is specified from -40 to 105 C. SPEED selects fast mode (read once per frame) or
low-power mode (standby monitoring), and EN powers it down.

This is release 0.2 in progress: the core array at K1 = 81, the drawn ptat and chopamp, whose
extraction every bench of `signoff/martemp.toml` simulates, and the corners and mismatch run on
that circuit. The control logic and the model come later; `signoff/pending` lists every part and
row that is still open.

## Block diagram

```
 VDDD domain              VDD domain (sg13_hv)
 CLK ── lvlshift ── CLKH ── clkgen ── P1 P1B P2 P2B (input chopper), Q QB (output chopper)
 EN ─── lvlshift ── ENH ENHB ─── every analog cell (power-down)
 SPEED─ lvlshift ── FASTH FASTHB ─ bias (x8 currents), rcfilt (corner)

        startup ──► PG, PCAS                      chopamp: INP ◄ VB, INN ◄ VAM
                     │                                      OUT ─► PG
                     ▼
        ptat: cascoded PMOS legs A : B : O = 8 : 1 : 8, one bias leg, units of 10 um x 80 um
              A: Q1 (81 units)             VA ── RM (rsil) ── VAM
              B: R1 (rsil) + Q2 (648 units) VB
              O: R2 (rsil + rppd trim) ──► VPTAT ── rcfilt ── buffer ──► VOUT ── 2 pF ADC sample
        bias: PB (amplifier and buffer currents), PCAS (mirror cascodes)
```

The npn13G2 units are separate instances in a common-centroid plan of 27 x 27 (9 x 9 tiles of
3 x 3 units with Q1 at each tile's centre), each with the model's self-heating switched off
(a unit dissipates under 50 nW). The rppd segment is 5.8 % of R2, tuned on this array for the
smallest error over the three corners and four temperatures.

![ptat schematic](doc/img/ptat_schematic.png)

![chopamp schematic](doc/img/chopamp_schematic.png)

## Results

Every figure below is from the clean-clone CI run of 2026-12-26 on commit 6780389, in which ptat
and chopamp are their extraction (Magic, wiring capacitance) and the other cells are their xschem
schematic with estimated wire loads, unless the row says otherwise. "Worst" is the worst over tt,
ss_cold and ff_hot. In that run `signoff/ptat.toml` gave SIGNOFF PASS, and `signoff/martemp.toml`
and `signoff/chopamp.toml` gave SIGNOFF OPEN and SIGNOFF OPEN, with every failing row on the
pending list. The commit after it changes comments, a text note in a schematic, the wording of
`signoff/pending` and docs only.

| row | limit | figure (extracted ptat and chopamp) | state |
|---|---|---|---|
| slope, worst | 4.975-5.025 mV/K | 5.0165 mV/K (ss_cold, low power); 5.0099 to 5.0165 mV/K | met |
| temp_error, worst | within 5.0 C | 118 of 360 runs have no Newton solution and give no value (at ff_hot 24 of 30 at 85 C, 20 at 105 C); the 242 that have one give 2.35 to 4.57 C, \|mean\| + 3 sigma at each corner and temperature | pending |
| chop_offset | within 60 uV | 86.6 uV (tt, low power) to 197.7 uV (ff_hot, fast), every run ends | pending |
| frozen_offset (reported) | DR4: 4 mV | 2.205 mV at tt, fast, \|mean\| + 3 sigma | reported |
| ripple | 2.5 mV | 16 of 60 runs stop; the 41 runs that started from a Newton operating point give 0.003 to 0.128 mV; three runs started from ngspice's 10 us transient fallback and print 0.92 to 3.62 mV of the loop's swing, not ripple | pending |
| loop_residual (the project's own) | within 60 uV | -44.9 uV (ff_hot, fast) to 6.3 uV; both ss_cold runs stop at their operating point | pending |
| wake_fast | 40 us | 45.68 us (ss_cold), 40.11 us (tt), 29.34 us (ff_hot) | pending |
| wake_lp | 400 us | 286.6 us (ss_cold), 198.6 us (tt), 160.1 us (ff_hot) | met |
| idd_fast / idd_lp | 130 uA / 30 uA | 75.5 uA / 23.3 uA (tt); chopper period 1000 and 8000 ns | met |
| supply_shift, worst | within 0.25 C | 0.105 C (ff_hot, fast, its 3.6 V point from ngspice's 1 ms fallback transient, VB - VAM 1.5 mV); 0.00006 to 0.012 C elsewhere | met |
| loop_pm, worst | 45 deg | 63.7 deg (ff_hot, fast); 63.7 to 82.7 deg | met |
| buffer_pm, worst | 45 deg | 67.4 deg (ff_hot, low power); 67.4 to 96.0 deg | met |
| hbt_junction, worst | 1.5 V | 0.734 V (ss_cold); 0.494 to 0.734 V | met |
| function_tt / function_corners | within 5.0 C | -1.21 and -0.90 C (tt) / -1.41 C (ss_cold, fast) to 1.13 C (ff_hot, low power) | met |
| startup | 0.95-1.05 | every run ends; 0.591 and 0.539 (ss_cold, low power) and 0.944 (tt, low power, 20 us ramp) outside, the other 9 within 0.952 to 1.004; chopper period 1000 and 8000 ns | pending |
| noise (stretch, estimate) | 0.02 C rms | 0.0185 to 0.0244 C rms (low power) | reported |
| chop_window (the project's own), worst | within 2 ns | 0.405 to 0.46 ns over 36 CLK cases | met |
| chop_period (the project's own), worst | within 1 ns | -0.014 to 0.010 ns | met |
| hbt_junction on the drawn ptat (`signoff/ptat.toml`), worst | 1.5 V | 0.758 V (ss_cold) | met |
| chop_offset on the drawn chopamp (`signoff/chopamp.toml`) | within 60 uV | 197.7 uV (ff_hot, fast), the same 120 runs as martemp's chopofs | pending |

Against the run of 8c15df0, the start-up circuit senses the core's current instead of VPTAT: with
the VPTAT sense the low-power loop at ss_cold fired the start-up kick again every three chopper
periods and never settled (design note "Start-up kick firing again in low power at ss_cold"). The
wake records now reach past the 400 us limit, so wake_lp has a figure at ss_cold, and the function
bench reads after the wake-up limits at trtol 1 (design note "Crossing runs"). The startup ratios
at ss_cold in low power fell from 1.07 to 0.54-0.59, since the loop now settles there in 287 us and
the bench reads 150 us after the ramp. supply_shift at ff_hot in fast mode rose from 0.013 to
0.105 C because its 3.6 V point now fell through to ngspice's 1 ms fallback transient.

## CI cost

Core-minutes per bench in the clean-clone CI run of 2026-12-26 (commit 6780389, 8 cores), summed
from the file times of each run's deck and log:

| configuration | bench | runs | core-minutes |
|---|---|---|---|
| martemp | chopofs | 120 | 105.2 |
| martemp | startup | 6 | 103.5 |
| martemp | function | 6 | 89.7 |
| martemp | terr | 360 | 68.0 |
| martemp | ripple | 60 | 56.5 |
| martemp | wake | 6 | 23.7 |
| martemp | clkgen | 36 | 17.4 |
| martemp | hbtv | 3 | 14.3 |
| martemp | loopres | 6 | 12.5 |
| martemp | idd | 2 | 6.9 |
| martemp | psr, slope, loopstab, bufstab, noise, planted fault | 33 | 4.7 |
| ptat | junction | 3 | 1.9 |
| chopamp | chopofs | 120 | 92.7 |
| all | | 761 | 596.9 |

That is two and a half times the 240 core-minutes that CI may take, so it stands in
`signoff/pending`. Against the run of 8c15df0 (565 core-minutes), function costs 72 core-minutes
more at trtol 1 with its 470 us low-power record, which the crossing runs and the new wake-up
times asked for. The run took 4,994 s of wall time on 8 cores, 4,203 s of it for martemp; on a
2-core machine it would not finish in CI's 120 minutes. The lock fixes the number of runs: the
whole-sensor transients alone (startup, function, ripple, wake, hbtv, loopres, idd) took
307 core-minutes, and chopofs, which holds no npn13G2, 198 in its two configurations. One fast
wake run with the 729-unit array took 4.25 minutes against 1.8 minutes with 9 units on the same
loaded machine, so the array the specification asks for is about half of each whole-sensor run.

## Drawn core

`ptat` is drawn by one Magic script, `layout/ptat.tcl` (design note "Drawn ptat core"); `make
layout` writes `build/layout/ptat.gds`, and `make extract` writes Magic's extraction with
`selft=0` on each npn13G2 unit, as the schematic has it. Its own configuration,
`signoff/ptat.toml`, runs the kit's DRC, the LVS and the junction bench on the extraction.

![ptat layout](doc/img/ptat_layout.png)

| item | figure | run |
|---|---|---|
| size | 342.0 um x 366.9 um, 125,477 um2 | `signoff run signoff/ptat.toml` (clean-clone CI) |
| DRC (kit KLayout deck) | no violation | same |
| LVS (Magic and netgen) | 769 devices and 8 ports match | same |
| npn13G2 in the extraction | 729, one device a unit; the 112 ring dummies extract as no device | `make extract` |
| hbt_junction on the extraction, worst | 0.758 V at ss_cold, 0.543 to 0.758 V over the corners (limit 1.5 V) | `signoff run signoff/ptat.toml` (clean-clone CI) |
| LU.b, N+ outside NWell to a substrate tie | worst 2.10 um (rule: at most 20 um) | `make rules` |
| Metal1 beside lines wider than 0.3 um | least 0.250 um (rule: at least 0.22 um) | `make rules` |
| Metal2 beside lines wider than 0.39 um | least 0.400 um (rule: at least 0.24 um) | `make rules` |
| Metal3 to Metal5, TopMetal2 wide-line rules | no line wide enough for the rule | `make rules` |

`make rules` is the project's own measurement of those two rules (`layout/rules.py`); the kit's DRC
in signoff remains the gate.

`chopamp` is drawn by `layout/chopamp.tcl` (design note "Drawn loop amplifier"): the capacitors on
the left, a Metal3 bus of one line a net in the middle, and the transistors in one column of rows on
the right, with the pair and the loads as cross-coupled quads and both choppers' switches in
identical rows. Every tie row and every switch row carries a Metal2 shield between its tracks, so
each net between the choppers sees a phase line and its complement within 0.04 fF of each other
(`make coupling`). Its own configuration, `signoff/chopamp.toml`, runs DRC, LVS, the planted layout
fault and chopofs on the extraction.

![chopamp layout](doc/img/chopamp_layout.png)

| item | figure | run |
|---|---|---|
| size | 59,690 um2 | `signoff run signoff/chopamp.toml` (clean-clone CI) |
| DRC (kit KLayout deck) | no violation | same |
| LVS (Magic and netgen) | the schematic's devices and ports match | same |
| planted layout fault (SIN4 gated by P1 instead of P2) | caught by LVS | same |
| LU.b, N+ outside NWell to a substrate tie | worst 7.75 um (rule: at most 20 um) | `make rules` |
| Metal2 and Metal3 beside lines wider than 0.39 um | least 0.400 and 0.600 um (rule: at least 0.24 um) | `make rules` |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD | supply | 3.0-3.6 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| VDDD | supply | 1.08-1.32 V | supply of the level-shifter inputs |
| EN | in | VDDD | 1 runs the sensor, 0 powers it down (every bias off, VOUT pulled to VSS) |
| SPEED | in | VDDD | 1 fast mode, 0 low-power mode |
| CLK | in | VDDD | chip clock at twice the chopper frequency: 2 MHz in fast mode, 250 kHz in low-power mode; duty 40 to 60 %, edges 1 to 10 ns; only its rising edge is used |
| VOUT | out | VDD | 5.00 mV/K x T into the ADC's 2 pF sampling capacitor |

With VDD present and VDDD absent, every level shifter holds its output low, so the sensor stays
powered down. In power-down clkgen holds P1 and Q high and P2 low, and the divider's latches rest
in the state that its first rising CLK edge after EN leaves.

## Simulating martemp in a deck

    .options method=gear reltol=1e-3 trtol=40 itl4=100 klu rshunt=1e12 cshunt=1e-15

These are the transient options of the sensor bench, `benches/sensor.sp`, which wakes the sensor
from power-down by EN with CLK running at every corner. Include the kit's corner libraries,
`spice/cells.spice` (the leaf netlists that `make netlists` writes) and `spice/martemp.spice`,
and drive the logic pins as that bench does:

    * CLK, 2 MHz, 1 ns edges: each edge drawn as four quarter-swing pulses in series
    vclk0 clk_source clk_1 pulse(0 {vddd/4} 100n 0.25n 0.25n {0.6*500n + 0.5n} 500n)
    vclk1 clk_1 clk_2 pulse(0 {vddd/4} 100.25n 0.25n 0.25n {0.6*500n} 500n)
    vclk2 clk_2 clk_3 pulse(0 {vddd/4} 100.5n 0.25n 0.25n {0.6*500n - 0.5n} 500n)
    vclk3 clk_3 0 pulse(0 {vddd/4} 100.75n 0.25n 0.25n {0.6*500n - 1n} 500n)
    rclk clk_source CLK 1k
    cwire_clk CLK 0 50f

EN and SPEED are drawn the same way, each through 1 kohm with 50 fF of wiring. A plain PULSE
edge on CLK or EN still stops ngspice with "timestep too small" a few microseconds after EN, under
every option set tried at a run time the benches can afford (design note "Clocked transients
stopping in the simulator"), so this stands in `signoff/pending`. At these options the chopper
did not divide in low power at ss_cold with 10 ns CLK edges, and divided with 1 ns edges. Save
only the nodes that the deck measures: a fast-mode run of 80 us takes about 9 minutes on one core,
most of it in the 729 npn13G2 units of the core.

## Use

    make netlists        # xschem netlists of the leaf cells into build/xschem
    make layout extract  # the drawn ptat and its extraction
    make rules           # LU.b and wide-line spacing on the drawn ptat
    make run             # the sensor at the typical corner in both speeds
    make test            # tests of the measurement scripts
    make crossings       # the crossings beyond the locked corners (outside CI)
    make hot-op          # one npn13G2 unit: the direct operating point hot and at zero bias

Sign off a configuration (CI runs all three):

    signoff run signoff/martemp.toml
    signoff run signoff/ptat.toml
    signoff run signoff/chopamp.toml

## Tools

| tool | use |
|---|---|
| xschem | leaf schematics, netlisted into `build/xschem/` |
| ngspice | every testbench, with the IHP SG13G2 models under `$PDK_ROOT` |
| Magic, netgen, KLayout | the drawn ptat and chopamp, their extraction, LVS and DRC (through signoff), `layout/rules.py` and `layout/coupling.py` |
| signoff | the project's sign-off command; only its last line `SIGNOFF PASS` is signed off |
| Python 3 with numpy, pytest | measurement scripts in `meas/` and their tests |

`signoff` runs every bench at the typical, slow-cold and fast-hot corners, with fixed-seed mismatch
samples where a row asks for them, and holds each figure to the specification's limits. Its last
line is `SIGNOFF PASS`, `SIGNOFF OPEN` (everything that failed is on the pending list) or
`SIGNOFF FAIL`. Only `SIGNOFF PASS` is signed off.

## Layout of the repository

| folder | holds |
|---|---|
| `xschem/` | leaf schematics; `ptat_sch.py`, `chopamp_sch.py` and `clkgen_sch.py` typed the schematics beside them |
| `spice/` | `martemp.spice`, the hand-written top level with estimated wire loads, and `cells.spice` |
| `layout/` | `ptat.tcl` and `chopamp.tcl` (Magic), `rules.py` (two kit rules measured on the GDS) and `coupling.py` (chopamp's clock coupling, `make coupling`) |
| `benches/` | one ngspice testbench a row family, and the fixtures they share |
| `meas/` | slope, ripple and settling measurements that the benches call |
| `signoff/` | `martemp.toml`, `ptat.toml`, `chopamp.toml`, the copied limits and `pending` |
| `crossings/` | the configuration of the crossing runs |
| `tests/` | pytest for `meas/`; `cases/` inputs (among them `edge_runaway/`, the smallest deck of the stopped transients with its OSDI probe, `make edge-runaway`, and `hot_operating_point/`, one npn13G2 unit whose direct operating point fails at 105 C, and at 27 C with every terminal at 0 V, `make hot-op`), `faults/` planted-bug patches |
| `doc/` | design review, design notes, pictures |

## Design notes

`doc/design_review.rst` holds every case of the reviews with its fix and the run that covers it.
`doc/notes/` holds a short note on each design failure met so far, with its cause and fix: "Mirror
units too small for the error budget", "Trim share of R2 on the K1 = 81 array", "Output chopper
between unequal drain levels", "Logic pins of the chopofs bench", "Clocked transients stopping in
the simulator", "Design failures in clkgen and lvlshift", "Drawn ptat core", "Drawn loop amplifier",
"Load mirror outside
the output chopper", "Chopper input charge on VB", "Start-up relaxation without the Miller
preset", "Operating points of the dc benches" and "Start-up kick firing again in low power at
ss_cold". `doc/crossings-table.md` is the table of the crossing runs (`make crossings`), and the
design note "Crossing runs" says which run made it.
