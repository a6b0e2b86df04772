<!-- written by make crossings from signoff's table of crossings/crossings.toml; do not edit -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slope | at least 4.975, at most 5.025 | 5.017 | mV/K | ff_wcs speed=0 | 5.0096 | 5.017 | met on the schematic |
| loop_pm | at least 45 | 59.182 | deg | ff_hot_low speed=1 | 59.182 | 84.163 | met on the schematic |
| buffer_pm | at least 45 | 67.169 | deg | ss_bcs speed=0 | 67.169 | 93.76 | met on the schematic |
| supply_shift | at least -0.25, at most 0.25 | 0.0098157 | C | ff_hot_low speed=1 | 0.0004464 | 0.0098157 | met on the schematic |
| chop_window | at least -2, at most 2 | 0.56 | ns | ff_hot_low duty=0.6 edge=1e-08 speed=0 | 0.4095 | 0.56 | met on the schematic |
| nominal circuit | at least -60, at most 60 | -22.535 | uV | ff_hot_low speed=1 | -22.535 | 0.37275 | met on the schematic |
| whole sensor from power-down, CLK at 40 % duty with 10 ns edges | at least -5, at most 5 |  | C |  |  |  | not measured |
| whole sensor from power-down, CLK at 60 % duty with 1 ns edges | at least -5, at most 5 |  | C |  |  |  | not measured |
