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
  so the source read ``1-speed*V(VDD)``: -2.3 V at 3.3 V in fast mode and 1 V in low power
  (``print v(fasthb)`` in decks run by hand). Every dc bench in fast mode (slope, terr, psr,
  loopstab, bufstab) thus held the gate of rcfilt's PMOS bypass switch 4.2 V below its source, and
  in low power (the same benches and noise) about 0.5 V below it, where the switch should be off;
  the low-power noise figures of the CI runs before and after the change agree (0.0185 to 0.0244 C
  rms). The source is now ``V=(1-{speed})*V(VDD)``, which prints 0 V and 3.3 V. The transient
  benches take FASTHB from lvlshift and never had the fault.
* **The direct solution at 85 to 105 C.** At tt, 105 C, nominal circuit, the direct Newton iteration
  does not end, even started from the converged node voltages of every node, with itl1 = 1000,
  reltol 1e-2, abstol 1e-8, without the node guesses or without KLU. Over its last two iterates no
  named node moves by more than 8e-12 V (all 2,045 in ngspice's table), and the OSDI probe
  (``tests/cases/edge_runaway/probe.c`` changed to print the flags that each ``eval`` returns)
  shows no MOS or resistor model reporting a limited step. What holds the iteration back is thus a
  convergence test of a built-in device whose internal nodes the table does not list; the
  npn13G2 units (ngspice's VBIC) are the only built-in nonlinear devices of the deck. At tt the
  iteration converged at 90 and 100 C and failed at 85 and 105 C, so the set of failing points has
  no simple bound. Continuation in temperature from 27 C in steps of 13 to 39 K failed at the last
  step to 105 C as well.

  The smallest deck that shows it is one npn13G2 unit as a diode at 74 nA, the Q1 unit current
  (``tests/cases/hot_operating_point/diode.sp``, ``make hot-op``): with gmin and source stepping
  and the transient fallback switched off, the direct solution converges from -40 to 100 C and
  fails at 105 and 125 C, while a dc sweep of the temperature from 27 C in 1 K steps reaches
  125 C. Tolerances do not change it (reltol 1e-2, abstol 1e-15 to 1e-9, vntol 1e-3, itl1 1000,
  gmin 1e-10). In a copy of the kit's model, each run by hand, setting ibcip (the ideal
  base-collector current of the parasitic transistor) or rci to zero made both temperatures
  converge; setting isp, rs, gamm, ibcnp or ibeip to zero, or gmin to 1e-15, made 105 C converge;
  ikp at 1e-4 (the kit has 0), ibenp or avc1 at zero changed nothing. So a small change anywhere in
  the model moves the failing points, as the mismatch samples do in the full deck. The kit's model
  is used unchanged.

  A third session narrowed it further (``make hot-op``, each case in its own ngspice run): the
  same unit with every terminal at 0 V, where no branch carries current, has no direct solution at
  27 and 105 C and one at -40 C. In copies of the kit's model written by ``make hot-op`` to
  ``build/hot-op``, raising the quasi-saturation voltage vo from 0.8 V to 2 V, or setting rci to
  zero, gives a solution at all three temperatures; both switch off the quasi-saturation (Kull)
  branch of VBIC's intrinsic collector resistance, whose current saturates near vo over rci.
  Run by hand, vo at 0.2 V fails at 27 C and vo at 2, 10 and 100 V converge; with vo at 0 (the
  branch off) or rci at zero, the 74 nA diode converges at 100, 105 and 125 C and gives the same
  VBE as the kit's model where both converge, since its collector resistance carries microvolts.
  gmin from 0 to 1e-13, reltol 1e-3 and device bypass off change nothing. Continuation in
  temperature of the whole sensor (ff_hot sample 1, a dc sweep of the phase inside a sweep of the
  temperature from 27 C, ngspice's itl2 at 1000) failed at 79 C in 13 K steps and at 63 C in 3 K
  steps, so it is no remedy for the benches either. The kit's model is still used unchanged: the
  quasi-saturation branch is part of the device, and the benches run the kit as it is.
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

The check alone is not enough, since the ringing passes through balance. In the clean-clone CI run
of 75392ec, 49 terr runs that ended on the 10 us transient passed it, and 14 of them gave errors of
5.0 to 7.9 C and -22 to -41 C; none of the 253 runs that Newton solved was beyond 5 C. terr
therefore takes only a Newton solution (``optran 1 1 1 0 0 0`` switches the transient fallback
off), and a run without one gives no value. A fallback of 300 us in 1 us steps was tried on all
360 runs by hand: 107 fell through to it, 8 of them (all at -40 C) stopped in it with "timestep too
small", 4 at tt, 27 C ended at states 37 to 170 C off after 180 to 345 s each, and the bench took
235 core-minutes. Retrying the solution with the node guesses of a temperature 8 K higher or lower
rescued 1 of 3 rejected samples at 40 to 70 s a run.

slope, psr, loopstab, bufstab and noise, six runs or fewer each, set ``optran 1 1 1 1u 1m 0``
before their analyses, so that their fallback transient runs 1 ms in 1 us steps, past the ringing,
in both speeds. On 8 terr samples at ff_hot, 105 C, 300 us and 1 ms gave the same error to 1e-6 C,
and at tt, 105 C the settled transient gives VOUT within 5 nV of the point that source stepping
converged to. At ff_hot in fast mode the 10 us state had given 81.3 deg for loop_pm and 81.6 deg
for buffer_pm (CI run of 75392ec), where the settled state gives 76.6 and 84.2 deg
(``signoff sim`` after the change).

psr solved both phases at 3.0 V and then at 3.6 V in one sweep of both sources. At ss_cold in fast
mode its first point then failed in every method, and the fallback transient stopped with "timestep
too small", where the same point in a sweep of the phase alone converged directly (2 s). psr now
solves each supply in its own sweep of the phase, after a reset with node guesses for that supply,
and subtracts the two means.

Two comparisons in ngspice's control language
---------------------------------------------
In a ``let`` command ngspice reads ``>`` as output sent to a file: ``let dc_sign = real(loop[0]) > 0
? 1 : -1`` wrote an empty file named 0 into each run folder of loopstab and bufstab and set dc_sign
to 1 for any nonzero loop gain, and ``let pm_deg = dc_sign > 0 ? ...`` took the margin whatever the
sign; in a small deck run by hand, ``let s = y > 0 ? 1 : -1`` with y = -1 gives 1 and ``y >= 0``
gives -1. The guard against positive feedback thus did nothing (every nominal loop has positive gain
at 1 Hz, so no figure moved). psr's balance check, written the same way, read only the 3.6 V
solution. The three lines now use ``gt``; ``if`` conditions and ``>=`` were not affected.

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

In the CI run of 75392ec, the 253 terr runs that Newton solved give |mean| + 3 sigma of 2.3 to
4.8 C at every corner and temperature, but at ff_hot only 5 of 30 samples at 85 C and 8 at 105 C
are among them.

In the 300 us trial, 107 of the 360 terr runs fell through to the transient (47 at 105 C, 31 at 85
C, 19 at -40 C and 10 at 27 C) and 101 more needed source stepping; a run that converges directly
takes about 2 s, one that steps the sources 15 to 30 s. The direct solution itself is the remedy
still wanted.
