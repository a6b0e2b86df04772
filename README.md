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

Every figure below is from the clean-clone CI run of 2026-12-26 on commit 8c15df0, in which ptat
and chopamp are their extraction (Magic, wiring capacitance) and the other cells are their xschem
schematic with estimated wire loads, unless the row says otherwise. "Worst" is the worst over tt,
ss_cold and ff_hot. In that run `signoff/ptat.toml` gave SIGNOFF PASS, and `signoff/martemp.toml`
and `signoff/chopamp.toml` gave SIGNOFF OPEN and SIGNOFF OPEN, with every failing row on the
pending list.

| row | limit | figure (extracted ptat and chopamp) | state |
|---|---|---|---|
| slope, worst | 4.975-5.025 mV/K | 5.0165 mV/K (ss_cold, low power); 5.0099 to 5.0165 mV/K | met |
| temp_error, worst | within 5.0 C | 107 of 360 runs have no Newton solution and give no value (at ff_hot 25 of 30 at 85 C, 22 at 105 C); the 253 that have one give 2.3 to 4.8 C, \|mean\| + 3 sigma at each corner and temperature | pending |
| chop_offset | within 60 uV | 86.6 uV (tt, low power) to 197.7 uV (ff_hot, fast), every run ends | pending |
| frozen_offset (reported) | DR4: 4 mV | 2.20 mV at tt, fast, \|mean\| + 3 sigma | reported |
| ripple | 2.5 mV | 19 of 60 runs stop; mean + 3 sigma of the runs that end 0.05 to 0.17 mV at tt and ff_hot in low power, single samples up to 15.2 mV at ff_hot in fast mode and at ss_cold | pending |
| loop_residual (the project's own) | within 60 uV | -44.9 uV (ff_hot, fast) to 10.1 uV; the ss_cold fast run stops at its operating point | pending |
| wake_fast / wake_lp | 40 us / 400 us | 34.8 to 44.97 us (ss_cold over) / 160.4 and 207.4 us, ss_cold not settled in 255 us | pending |
| idd_fast / idd_lp | 130 uA / 30 uA | 75.5 uA / 23.3 uA (tt); chopper period 1000 and 8000 ns | met |
| supply_shift, worst | within 0.25 C | 0.0131 C (ff_hot, fast); -0.00007 to 0.0131 C | met |
| loop_pm, worst | 45 deg | 66.9 deg (tt, fast); 66.9 to 82.8 deg | met |
| buffer_pm, worst | 45 deg | 67.4 deg (ff_hot, low power); 67.4 to 96.0 deg | met |
| hbt_junction, worst | 1.5 V | 0.736 V (ss_cold); 0.499 to 0.736 V | met |
| function_tt / function_corners | within 5.0 C | -1.32 C (tt, low power) / -1.32 to 3.97 C (ss_cold, low power) | met |
| startup | 0.95-1.05 | every run ends; 0.869 (tt, low power, 20 us ramp), 1.068 and 1.067 (ss_cold, low power) and 0.948 (ss_cold, fast, 20 us ramp) outside, the other 8 within 0.975 to 1.002; chopper period 1000 and 8000 ns | pending |
| noise (stretch, estimate) | 0.02 C rms | 0.0185 to 0.0244 C rms (low power) | reported |
| chop_window (the project's own), worst | within 2 ns | 0.405 to 0.46 ns over 36 CLK cases | met |
| chop_period (the project's own), worst | within 1 ns | -0.014 to 0.010 ns | met |
| hbt_junction on the drawn ptat (`signoff/ptat.toml`), worst | 1.5 V | 0.758 V (ss_cold) | met |
| chop_offset on the drawn chopamp (`signoff/chopamp.toml`) | within 60 uV | 197.7 uV (ff_hot, fast), the same 120 runs as martemp's chopofs | pending |

The commit after that run writes three comparisons of loopstab, bufstab and psr with `gt` (design
note "Operating points of the dc benches"); `signoff sim` of loopstab and bufstab at the three
corners and of psr at tt and ff_hot gave the same figures afterwards. Against the run of 59e4eda,
slope, supply_shift, loop_pm and buffer_pm changed: the dc fixture had driven FASTHB to -2.3 V in
fast mode and to 1 V in low power, and an operating point that ngspice found
only by its 10 us fallback transient was taken although the loop was still ringing (design note
"Operating points of the dc benches").

## CI cost

Core-minutes per bench in the clean-clone CI run of 2026-12-26 (commit 8c15df0, 8 cores), summed
from the file times of each run's deck and log:

| configuration | bench | runs | core-minutes |
|---|---|---|---|
| martemp | startup | 6 | 117.6 |
| martemp | chopofs | 120 | 101.1 |
| martemp | terr | 360 | 69.6 |
| martemp | ripple | 60 | 59.3 |
| martemp | wake | 6 | 20.9 |
| martemp | clkgen | 36 | 19.3 |
| martemp | function | 6 | 18.1 |
| martemp | loopres | 6 | 17.0 |
| martemp | hbtv | 3 | 13.0 |
| martemp | idd | 2 | 7.3 |
| martemp | psr, slope, loopstab, bufstab, noise, planted fault | 33 | 6.9 |
| ptat | junction | 3 | 2.2 |
| chopamp | chopofs | 120 | 112.6 |
| all | | 761 | 565.0 |

That is more than twice the 240 core-minutes that CI may take, so it stands in `signoff/pending`.
Against the run of 59e4eda (788 core-minutes), hbtv runs at the transient fixture's tolerances,
chopofs at trtol 15 and terr without ngspice's transient fallback, while startup, now at trtol 7 so
that every run ends, costs 43 core-minutes more. The run took 4,751 s of wall time on 8 cores,
3,795 s of it for martemp. On a 2-core machine it would not finish in CI's 120 minutes.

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

## Use

    make netlists        # xschem netlists of the leaf cells into build/xschem
    make layout extract  # the drawn ptat and its extraction
    make rules           # LU.b and wide-line spacing on the drawn ptat
    make run             # the sensor at the typical corner in both speeds
    make test            # tests of the measurement scripts
    make crossings       # the crossings beyond the locked corners (outside CI)
    make hot-op          # one npn13G2 unit: the direct operating point at hot temperatures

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
| `tests/` | pytest for `meas/`; `cases/` inputs (among them `edge_runaway/`, the smallest deck of the stopped transients with its OSDI probe, `make edge-runaway`, and `hot_operating_point/`, one npn13G2 unit whose direct operating point fails at 105 C, `make hot-op`), `faults/` planted-bug patches |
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
