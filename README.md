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

clkgen's divider and phase gates have ten times their channel length (design note "Clocked
transients stopping in the simulator", section "A divider that takes plain clock edges"), and every
bench drives CLK as one plain pulse. chopamp's second stage carries 12 uA in fast mode, twice its
earlier current, for the loop's phase margin, which loopstab takes from a voltage and a current
injection at the loop's break (design note "Loop phase margin read from a voltage ratio"). Every
figure below is from the clean-clone CI run of 2026-12-28 on commit d4f16dc, in which ptat and
chopamp are their extraction (Magic, wiring capacitance) and the other cells are their xschem
schematic with estimated wire loads, unless the row says otherwise. "Worst" is the worst over tt,
ss_cold and ff_hot. In that run `signoff/ptat.toml` gave SIGNOFF PASS and `signoff/chopamp.toml`
and `signoff/martemp.toml` SIGNOFF OPEN, with every failing row on the pending list. Every run of
every bench ended except one chopofs run (tt, fast mode, sample 17), which stopped with "timestep
too small"; chopofs now runs at reltol 5e-4, where all its 120 runs end (chop_offset row). The
planted swapped-input fault is caught by its own check, `make check-loop`, which runs loopstab at
tt in fast mode and fails when the held loop is off its equilibrium (design review DR1).

| row | limit | figure (extracted ptat and chopamp) | state |
|---|---|---|---|
| slope, worst | 4.975-5.025 mV/K | 5.0165 mV/K (ss_cold, low power); 5.0096 to 5.0165 mV/K | met |
| temp_error, worst | within 5.0 C | 4.14 C (ff_hot, 105 C); 2.20 to 4.14 C, \|mean\| + 3 sigma at each corner and temperature, all 360 runs from the held-phase transient | met |
| chop_offset | within 60 uV | 260.2 uV (ff_hot, fast), 169.8 uV (tt, fast), 124.0 uV (ss_cold, fast), 54.2 to 113.6 uV in low power, \|mean\| + 3 sigma of 20 samples, at reltol 5e-4, every run ends (`signoff sim` of chopofs at the three corners, 2026-12-28); in the CI run at reltol 1e-3, 246.0 uV at ff_hot in fast mode, with one run at tt stopped | pending |
| frozen_offset (reported) | DR4: 4 mV | 1.916 mV at ff_hot, fast, \|mean\| + 3 sigma; 1.77 to 1.92 mV (`signoff sim` of chopofs, as chop_offset) | reported |
| ripple | 2.5 mV | 0.239 mV worst (ff_hot, low power, \|mean\| + 3 sigma); all 60 runs end, each from two held phases checked to 20 uV | met |
| loop_residual (the project's own) | within 60 uV | -78.03 uV (ff_hot, fast), -32.39 uV (tt, fast), 2.49 uV (ss_cold, fast); -1.41, 4.86 and -11.27 uV in low power (tt, ss_cold, ff_hot) | pending |
| wake_fast | 40 us | 49.02 us (ss_cold), 48.05 us (tt), 48.09 us (ff_hot) | pending |
| wake_lp | 400 us | 244.56 us (ss_cold), 193.60 us (tt), 117.28 us (ff_hot) | met |
| idd_fast / idd_lp | 130 uA / 30 uA | 89.35 uA / 25.10 uA (tt), 108.51 uA / 30.26 uA at ff_hot (printed, not judged: the limit is at tt); chopper period 1000 and 8000 ns counted from P1 | met |
| supply_shift, worst | within 0.25 C | 0.0128 C (ff_hot, fast) | met |
| loop_pm, worst | 45 deg | 57.9 deg (ff_hot, low power); 57.9 to 74.2 deg, loop gain from a voltage and a current injection | met |
| buffer_pm, worst | 45 deg | 67.4 deg (ff_hot, low power) | met |
| hbt_junction, worst | 1.5 V | 0.738 V (ss_cold); 0.516 to 0.738 V | met |
| function_tt | within 5.0 C | -1.086 C (fast) and -0.925 C (low power) | met |
| function_corners | within 5.0 C | -1.086 to 1.097 C, every corner and speed | met |
| startup | 0.95-1.05 | 0.700 (ss_cold, low power, 20 us ramp) and 0.934 (tt, low power, 20 us ramp) outside, 0.983 to 1.0029 for the other low-power ramps; it still reads 150 us after the ramp in low power. Fast mode at the transient option set: 1.0058 to 1.0414. Every run ends | pending |
| noise (stretch, estimate) | 0.02 C rms | 0.0198 to 0.0253 C rms (low power) | reported |
| chop_window (the project's own), worst | within 2 ns | 0.58 to 0.88 ns over 36 CLK cases, every run ends | met |
| chop_period (the project's own), worst | within 1 ns | -0.010 to 0.016 ns | met |
| hbt_junction on the drawn ptat (`signoff/ptat.toml`), worst | 1.5 V | 0.758 V (ss_cold); 0.543 to 0.758 V | met |
| chop_offset on the drawn chopamp alone (`signoff/chopamp.toml`) | within 60 uV | 272.5 uV (ff_hot, fast), 210.8 uV (tt, fast), 172.1 uV (ss_cold, fast), 66.6 to 101.4 uV in low power; every run ends | pending |

The sensor bench wakes the whole sensor by EN with CLK running, at 1 ns edges and 60 % duty in
fast mode and 10 ns edges and 40 % duty in low power, and reads every figure of a corner and speed
from that one record, CLK a plain pulse with no pin load, under the options of the section
"Simulating martemp in a deck"; with the divider of long devices its chopper divides at every
corner and speed. The dc benches now take their states from a held-phase
transient checked to 20 uV of VB - VAM (design note "Operating points of the dc benches"), which
gives temp_error a figure on every run and brought supply_shift back from 0.105 to 0.0128 C.
chopamp's own configuration now holds the amplifier alone; on the same mismatch draws it and
martemp's chopofs agree (design note "Drawn loop amplifier").

## CI cost

The cost table below was made before the options, record lengths and the dc method were chosen:
runs at the lock's counts times the minutes of one timed run at K1 = 81 on the extraction
(`signoff sim` at tt on a machine shared with other runs, 2026-12-26, or the last CI run where a
bench did not change).

| bench | runs | minutes a run | core-minutes | timed by |
|---|---|---|---|---|
| sensor | 6 | 9.5 fast, 7 to 10 low power | 52 | `signoff sim` of sensor, three corners |
| sensor at reltol 1e-4 and trtol 7 | 6 | over 39 fast, 34 low power | over 220 | same, tt |
| startup | 6 | 17 | 104 | CI run of 6780389 |
| startup read after the wake-up limit | 6 | 63.5 low power | over 200 | `signoff sim` of startup, tt, low power |
| ripple | 60 | 1.5 to 2 | 100 | scratch runs at ss_cold and ff_hot |
| ripple at reltol 1e-4 | 60 | 4.3 to 5.2 | 300 | `signoff sim` of ripple, tt |
| chopofs (martemp) | 120 | 0.9 | 105 | CI run of 6780389 |
| chopofs from the mean chopped state | 120 | 1.4 | 165 | `signoff sim` of chopofs, 52 runs |
| terr | 360 | 0.21 | 76 | `signoff sim` of terr, three corners |
| slope, psr, loopstab, bufstab, noise | 27 | 0.6 to 2.2 | 37 | `signoff sim` of each, three corners |
| chopofs (chopamp alone) | 120 | 0.15 | 18 | `signoff sim` of chopofs, three corners |
| clkgen, hbtv, junction, planted faults | 48 | | 45 | CI run of 6780389 |

The chosen set sums to about 540 core-minutes against 240, so `ci-budget` stays in
`signoff/pending`. Core-minutes per bench in the clean-clone CI runs, summed over the run folders
from the creation of each run's log to its last written file. The run of 2026-12-28 on commit
d4f16dc (second stage doubled, loopstab by both injections) shared the machine with one job of four
loopstab runs for 2.5 minutes, while only its startup runs were left; its chopofs column holds one
run that stopped (chop_offset row). The run of 2026-12-27 on commit fe67115 (clkgen of long
devices, plain CLK edges, chopofs at the transient option set) ran on a machine whose host took 30
to 50 % of its time for the first 70 minutes (steal, as `top` showed it), so its terr, chopofs and
ripple runs took about 1.7 to 2 times as long as in the run of dbd0526 on the same benches; its
three fast-mode startup runs did not end within their 60-minute time-out at reltol 1e-4 and trtol
7, which is why fast-mode startup now runs at the transient option set. The run of dbd0526 shared
the machine with two other simulation jobs. The column for 128ef52 is timed from each deck's file,
which counts a queued run's wait as well.

| configuration | bench | runs | core-minutes (d4f16dc) | core-minutes (fe67115) | core-minutes (dbd0526) | core-minutes (128ef52) |
|---|---|---|---|---|---|---|
| martemp | ripple | 60 | 153.4 | 174.5 | 104.8 | 94.6 |
| martemp | startup | 6 | 123.8 | 227.1 (3 runs cut at 60 minutes) | 177.8 | 164.6 |
| martemp | terr | 360 | 70.9 | 186.7 | 87.7 | 85.5 |
| martemp | sensor | 6 | 63.2 | 57.5 | 50.8 | 44.5 |
| martemp | chopofs | 120 | 60.9 (1 run stopped) | 93.2 | 156.0 | 127.8 |
| martemp | clkgen | 36 | 38.3 | 45.4 | 31.8 | 21.9 |
| martemp | hbtv | 3 | 26.2 | 24.7 | 23.7 | 21.9 |
| chopamp | chopofs | 120 | 19.9 | 30.2 | 18.3 | 17.8 |
| martemp | loopstab | 6 | 11.3 | 7.9 | 7.6 | 8.5 |
| martemp | bufstab | 6 | 7.0 | 7.6 | 6.5 | 7.6 |
| martemp | noise | 3 | 6.5 | 4.4 | 4.9 | 4.7 |
| martemp | slope | 6 | 3.1 | 5.5 | 3.7 | 3.9 |
| martemp | psr | 6 | 2.8 | 3.1 | 3.2 | 2.4 |
| ptat | junction | 3 | 2.1 | 3.5 | 2.8 | 3.6 |
| martemp | planted fault | 1 | 1.3 (78 s, `make check-loop`) | 2.9 (173 s) | 1.6 | 4.4 (six loopstab runs) |
| all | | 742 | 590.6 | 874.2 | 681.2 | 613.5 |

The run of d4f16dc took 5,224 s of wall time, 4,977 s of it for martemp. The run of fe67115 took
8,396 s, 8,006 s of it for martemp, whose spec check ended on the six startup runs, which started
74 minutes into it. The run of dbd0526 took 5,898 s and the run of 128ef52 5,519 s. On a 2-core
machine none would finish in CI's 120 minutes.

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
from power-down by EN with CLK running at every corner, of the ripple and hbtv benches and of
startup in fast mode (`benches/tran_options.spice` holds them, and signoff adds rshunt and cshunt).
Include the kit's corner libraries, `spice/cells.spice` (the leaf netlists that `make netlists` writes) and
`spice/martemp.spice`, and drive CLK as a plain pulse through the imager's source resistance, with
no wiring capacitance needed on the pin:

    * CLK, 2 MHz, 1 ns edges, 60 % duty
    vclk clk_source 0 pulse(0 {vddd} 100n 1n 1n {0.6*500n - 1n} 500n)
    rclk clk_source CLK 1k

The sensor bench drives CLK this way (1 ns edges at 60 % in fast mode, 10 ns at 40 % in low power)
and EN and SPEED through 1 kohm with 50 fF of wiring, each of their edges drawn in four straight
pieces. Three benches run tighter than this line: clkgen (edge times to a tenth of a nanosecond) at
reltol 1e-4 and trtol 7, for the precision of its figures, startup in low power at reltol 1e-4 and
trtol 7, because at this line a start-up from zero supplies in low power stopped at a CLK edge at
tt, and chopofs at reltol 5e-4, because at this line one of its 120 runs stopped; startup in fast
mode runs at this line (design note "Clocked transients stopping in the simulator", section "One
set of options"). A user's start-up deck takes startup's line. Save only the nodes that the deck measures: a fast-mode run of 80 us takes about 8 minutes on
one core, most of it in the 729 npn13G2 units of the core.

## Use

    make netlists        # xschem netlists of the leaf cells into build/xschem
    make layout extract  # the drawn ptat and its extraction
    make rules           # LU.b and wide-line spacing on the drawn ptat
    make run             # the sensor at the typical corner in both speeds
    make test            # tests of the measurement scripts
    make crossings       # the crossings beyond the locked corners (outside CI)
    make hot-op          # one npn13G2 unit: the direct operating point hot and at zero bias
    make pictures        # the chopamp schematic and layout pictures in doc/img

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
| `layout/` | `ptat.tcl` and `chopamp.tcl` (Magic), `rules.py` (two kit rules measured on the GDS), `coupling.py` (chopamp's clock coupling, `make coupling`) and `picture.py` (the layout picture, `make pictures`) |
| `benches/` | one ngspice testbench a row family, and the fixtures they share |
| `meas/` | slope, ripple and settling measurements that the benches call |
| `signoff/` | `martemp.toml`, `ptat.toml`, `chopamp.toml`, the copied limits and `pending` |
| `crossings/` | the configuration of the crossing runs |
| `tests/` | pytest for `meas/`; `cases/` inputs (among them `edge_runaway/`, the smallest deck of the stopped transients, on the clkgen of minimum channel length kept beside it, with its OSDI probe, `make edge-runaway`, and `hot_operating_point/`, one npn13G2 unit whose direct operating point fails at 105 C, and at 27 C with every terminal at 0 V, `make hot-op`), `faults/` planted-bug patches |
| `doc/` | design review, design notes, pictures |

## Design notes

`doc/design_review.rst` holds every case of the reviews with its fix and the run that covers it.
`doc/notes/` holds a short note on each design failure met so far, with its cause and fix: "Mirror
units too small for the error budget", "Trim share of R2 on the K1 = 81 array", "Output chopper
between unequal drain levels", "Logic pins of the chopofs bench", "Clocked transients stopping in
the simulator", "Design failures in clkgen and lvlshift", "Drawn ptat core", "Drawn loop amplifier",
"Load mirror outside
the output chopper", "Chopper input charge on VB", "Start-up relaxation without the Miller
preset", "Operating points of the dc benches", "Start-up kick firing again in low power at
ss_cold", "Loop phase margin read from a voltage ratio" and "Fast wake-up after the second stage
was doubled" (still open). `doc/crossings-table.md` is the table of the crossing runs (`make crossings`), and the
design note "Crossing runs" says which run made it.
