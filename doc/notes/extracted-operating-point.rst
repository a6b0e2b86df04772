Operating points of the extracted ptat in fast mode
===================================================

With the drawn ptat and chopamp extracted in every bench, slope and psr missed in fast mode at tt
and ff_hot (slope) and at ss_cold and ff_hot (psr), in the clean-clone CI run of 2026-12-26 (commit
59e4eda). On the schematic both rows were met at every corner (run of af63d8e).

In each failing run, one operating point of the sweep fails in dynamic gmin stepping, true gmin
stepping and source stepping, and ngspice then takes the state that its transient fallback reaches.
That state is not the sensor's: the slope sweep at tt in fast mode reads 6.361 mV/K with 38.6 C of
error, and supply_shift reads 66.4 C. The node guesses of the fixture are found on the extracted
netlist (ngspice reports no missing node), so they are applied.

The slope run at tt in fast mode was rerun by hand without KLU, in signoff's start-up file. It falls
back to the transient start at the same point and gives the same 6.361 mV/K, so the solver is not
the cause, unlike the terr stop of the same run (design note "Clocked transients stopping in the
simulator").

The cause is not found yet. The extraction differs from the schematic in the junction areas of the
mirror units, in R2 as separate rsil segments, in the mirror's dummy units and in the wiring
capacitance, which the operating point does not see. The rows stand in ``signoff/pending`` with
their figures.
