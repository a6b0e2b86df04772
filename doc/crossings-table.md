<!-- written by make crossings from signoff's table of crossings/crossings.toml; do not edit -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| slope | at least 4.975, at most 5.025 | 5.017 | mV/K | ff_wcs speed=0 | 5.0096 | 5.017 | met on the schematic |
| loop_pm | at least 45 | 58.992 | deg | ff_hot_low speed=1 | 58.992 | 84.114 | met on the schematic |
| buffer_pm | at least 45 | 67.199 | deg | ss_bcs speed=0 | 67.199 | 93.751 | met on the schematic |
| supply_shift | at least -0.25, at most 0.25 | -0.072185 | C | ss_cold_low speed=0 | -0.072185 | 0.0098296 | met on the schematic |
| chop_window | at least -2, at most 2 | 0.56 | ns | ff_hot_low duty=0.6 edge=1e-08 speed=0 | 0.4095 | 0.56 | met on the schematic |
| nominal circuit | at least -60, at most 60 | -22.535 | uV | ff_hot_low speed=1 | -22.535 | 0.37275 | met on the schematic |
| whole sensor from power-down, CLK at 40 % duty with 10 ns edges | at least -5, at most 5 | 0.4442 | C | ff_hot_low duty=0.4 edge=1e-08 speed=0 | 0.0574 | 0.4442 | met on the schematic |
| whole sensor from power-down, CLK at 60 % duty with 1 ns edges | at least -5, at most 5 | 0.4442 | C | ff_hot_low duty=0.6 edge=1e-09 speed=0 | 0.0572 | 0.4442 | met on the schematic |
