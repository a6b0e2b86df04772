Operating points of the dc benches
==================================

Symptom
-------
With the drawn ptat and chopamp extracted in every bench, the clean-clone CI run of 2026-12-26
(commit 59e4eda) gave slope 6.361 mV/K at tt and 4.972 mV/K at ff_hot in fast mode, supply_shift
66.4 C at ss_cold and -44.1 C at ff_hot in fast mode, and terr samples at 105 C with errors of -17
to -70 C. In each of those runs one operating point failed the direct Newton iteration, dynamic and
true gmin stepping and source stepping, and ngspice took the state that its last fallback, a
transient from power-up, reached.

Findings
--------
Three faults were found, one of the bench and two of the simulation.

* **The fast-mode FASTHB level of the dc fixture.** The fixture drove FASTHB with
  ``V={1-speed}*V(VDD)``. ngspice put the braced expression into the behavioural source as text,
  so the source read ``1-speed*V(VDD)``: -2.3 V at 3.3 V in fast mode (``print v(fasthb)`` in a
  deck run by hand at tt, 27 C). Every dc bench in fast mode (slope, terr, psr, loopstab, bufstab,
  noise) thus held the gate of rcfilt's PMOS bypass switch 4.2 V below its source. The source is
  now ``V=(1-{speed})*V(VDD)``, which prints 0 V. The transient benches take FASTHB from lvlshift
  and never had the fault.
* **The direct solution at 85 to 105 C.** At tt, 105 C, nominal circuit, the direct Newton iteration
  does not end, even started from the converged node voltages of every node, with itl1 = 1000,
  reltol 1e-2, abstol 1e-8, without the node guesses or without KLU. Over its last two iterates no
  named node moves by more than 8e-12 V (all 2,045 in ngspice's table), and the OSDI probe
  (``tests/cases/edge_runaway/probe.c`` changed to print the flags that each ``eval`` returns)
  shows no MOS or resistor model reporting a limited step. What holds the iteration back is thus a
  convergence test of a built-in device whose internal nodes the table does not list; the
  npn13G2 units (ngspice's VBIC) are the only built-in nonlinear devices of the deck. Which of their
  currents fails the test is not found. At tt the iteration converged at 90 and 100 C and failed
  at 85 and 105 C, so the set of failing points has no simple bound. Continuation in temperature
  from 27 C in steps of 13 to 39 K failed at every hot step as well.
* **ngspice's transient fallback is 10 us long.** After gmin and source stepping fail, ngspice runs
  a transient from power-up for 10 us (its default ``optran 1 1 1 100n 10u 0``) and keeps its last
  state as the operating point. The loop has not settled by then: at tt, 105 C it left VPTAT at
  2.353 V with VB 23 mV off VAM. Of 8 mismatch samples of terr at ff_hot, 105 C, 7 fell through to
  it, and their errors differed from the settled ones by up to 1.7 C.

* **The held-phase loop rings for about 120 us.** A transient of the nominal circuit at tt, 105 C,
  fast mode, started with ``uic`` from the node guesses as initial conditions and run by hand for
  200 us, swings VOUT between 0.44 and 2.93 V in the first 25 us and rings with a period of about
  30 us before it settles at 1.8930 V after about 120 us, the value that source stepping converges
  to. A state taken 10 us into such a transient is anywhere on that swing.

Remedy
------
Each dc bench now checks its own solution: a state with VB more than 10 mV from VAM (five times the
amplifier's frozen offset at 3 sigma) is not the sensor's operating point, and the bench prints an
error in place of its figure, so the run gives no value. At tt, 105 C, 30 mismatch samples
(``signoff sim signoff/martemp.toml terr --corner tt --samples 30 --at temp=105``), every run
whose operating point Newton found (direct, gmin or source stepping) had VB - VAM within 0.05 to
1.44 mV, and each of the 10 runs that fell through to the 10 us transient had 27.7 to 32.0 mV.

slope and psr, six runs each, also set ``optran 1 1 1 1u 1m 0`` before their analyses, so that
their fallback transient runs 1 ms in 1 us steps, past the ringing, in both speeds. terr keeps
ngspice's 10 us: with 300 us in 1 us steps over all 360 runs (run by hand on 2026-12-26), 107 runs
fell through to the transient, 8 of them (all at -40 C) stopped in it with "timestep too small",
4 at tt, 27 C ended at states 37 to 170 C off after 180 to 345 s each, and the bench took 235
core-minutes. Retrying the solution with the node guesses of a temperature 8 K higher or lower
rescued 1 of 3 rejected samples at 40 to 70 s a run. So terr's runs without a Newton solution
give no value, which stands in ``signoff/pending``.

psr solved both phases at 3.0 V and then at 3.6 V in one sweep of both sources. At ss_cold in fast
mode its first point then failed in every method, and the fallback transient stopped with "timestep
too small", where the same point in a sweep of the phase alone converged directly (2 s). psr now
solves each supply in its own sweep of the phase, after a reset with node guesses for that supply,
and subtracts the two means.

Figures after the remedy
------------------------
From ``signoff sim signoff/martemp.toml BENCH --corner C`` on 2026-12-26, extracted ptat and
chopamp, nominal circuit:

.. list-table::
   :header-rows: 1

   * - row
     - before (CI run of 59e4eda)
     - after
   * - slope
     - 6.361 mV/K (tt, fast), 4.972 mV/K (ff_hot, fast)
     - 5.0099 to 5.0165 mV/K at every corner and speed
   * - supply_shift
     - 66.4 C (ss_cold, fast), -44.1 C (ff_hot, fast)
     - -0.000075 to 0.0131 C at every corner and speed

terr's figures are in the README from the clean-clone CI run.

In the 300 us trial, 107 of the 360 terr runs fell through to the transient (47 at 105 C, 31 at 85
C, 19 at -40 C and 10 at 27 C) and 101 more needed source stepping; a run that converges directly
takes about 2 s, one that steps the sources 15 to 30 s. The direct solution itself is the remedy
still wanted.
