Trim share of R2 on the K1 = 81 array
=====================================

R2 is an rsil strip with an rppd segment in series. The rppd segment has a far smaller temperature
coefficient (+170 ppm/K against +3100 ppm/K), so its share of R2 sets how fast R2/R1 falls with
temperature, which cancels the rise of NF in dVBE. The share that suited the first array
(K1 = 1: 17.07 mm of rsil and 26.5 um of rppd, 5.5 %) gave a slope of 5.033 mV/K once the array
grew to 81 and 648 units, because the Q2 collector leakage grows with the unit count and lifts the
hot end (slope bench at tt, both speeds, schematic).

The share was found with the terr bench on the nominal circuit (``signoff sim signoff/martemp.toml
terr --samples 0``) at tt, ss_cold and ff_hot and at -40, 27, 85 and 105 C. Three settings of the
rsil and rppd lengths were simulated, and the twelve held-phase errors were fitted as linear in
both lengths. The fit was then searched for the pair with the smallest worst case of
|error| + 0.16 K (the chopped residual that terr adds) + 3 x 0.0085 K/K x T (the HBT draw term of
the error budget), subject to a fitted slope within 5.000 mV/K +-0.35 % at every corner. The
result, 16.986 mm of rsil and 28.3 um of rppd (5.8 % of R2), was simulated again:

.. list-table:: Held-phase error of the nominal circuit in C (terr, schematic)
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
     - 105 C
   * - tt
     - 0.128
     - -0.939
     - -0.701
     - 0.412
   * - ss_cold
     - -0.433
     - -1.508
     - -1.260
     - -0.031
   * - ff_hot
     - 0.895
     - -0.151
     - 0.086
     - 1.087

The slope bench gives 5.0119 mV/K (fast) and 5.0131 mV/K (low power) at tt with this share. The
corners differ from each other by about 1.3 K at every temperature (the res corners move the
rppd/rsil ratio), which no share can remove, so the minimax splits that spread.
