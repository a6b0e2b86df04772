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
Faults of the bench and of the simulation were found.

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

* **Newton's answers can be off with the loop balanced.** On terr at ff_hot, 105 C, sample 1 (the
  deck of ``signoff sim signoff/martemp.toml terr --corner ff_hot --samples 4 --at temp=105``, run
  by hand with its control block changed), gmin and source stepping failed and ngspice's transient
  op of 300 us gave phase 1, from which Newton continued phase 2. VOUT was 1.886476 V and
  1.906283 V. A transient with each phase held for 2 ms gives 1.886014 V and 1.905219 V, and holds
  them to 1e-8 V from 250 us on. The two states differ by 0.15 C in the error, yet mean VB - VAM
  is 0.48 uV in the first and 0.68 uV in the second, so no balance check can tell them apart. At
  reltol 1e-6 Newton's phase 2 moved to 1.909710 V, while the transient at reltol 1e-6 repeated
  its values to 1e-8 V: the iteration meets its convergence test short of the solution. Where gmin
  stepping converged (sample 2 of the same run), the two methods agree to 0.0025 C.
* **optran before reset.** The first three arguments of ``optran`` given ahead of ``reset`` did not
  hold after it: with ``optran 1 0 0 1u 300u 0`` ahead of ``reset``, gmin and source stepping still
  ran. The benches give ``optran`` after ``reset``.
* **The small-signal analysis repeats the transient op.** ac and noise run ngspice's operating
  point again with the ``optran`` settings in force. In a trial of loopstab at tt in fast mode
  whose ac ran after a 50 us transient op, loop_pm read 67.0 deg against 74.9 deg at the checked
  state, with the checked ``op`` itself within 0.05 uV (both from the voltage ratio alone, which
  loopstab then took). The benches keep one setting for both.
* **ngspice's transient op from power-up stops in low power.** With Newton off, the op of the
  noise bench at tt (a transient of 6 ms from all nodes at 0 V, phase 1 held) stopped with
  "timestep too small".

Method
------
No dc bench takes a Newton solution. Each run holds phase 1 and then phase 2 in one transient of
the analog core, started with ``uic`` from the node guesses of the dc fixture as initial
conditions, and takes the state at the last time point of each hold. The phase drivers follow the
PH node, which is switched with a 1 us edge, and the steps are capped at 10 us. Once the transient
has settled, every capacitor current is zero, so its state solves the dc equations without the
convergence test that Newton's iteration fails.

.. list-table::
   :header-rows: 1

   * - speed
     - hold of each phase
     - largest movement of VOUT over the last fifth of a hold, in the runs below
   * - fast
     - 600 us
     - 0.48 uV (slope)
   * - low power
     - 2 ms
     - 0.15 uV (slope)

terr, slope and psr take their figures from these states. The ac and noise analyses of loopstab,
bufstab and noise need ngspice's own operating point, which a transient cannot hand over. After
``tran uic`` ngspice's transient op starts again from the same initial conditions, so with Newton,
gmin and source stepping off (``optran 0 0 0 1u HOLD 0``) it repeats phase 1 of the held-phase
transient, and the small-signal analysis is made at that state.

Checks
------
Every dc bench checks its state before it prints a figure. A run that fails a check prints an
error line in place of its figures, so it gives no value.

.. list-table::
   :header-rows: 1

   * - check
     - limit
     - reason
   * - mean of VB - VAM over the two held phases
     - within 20 uV
     - the frozen offset cancels in the mean, so a larger mean is a state off the loop's equilibrium
   * - VOUT over the last fifth of each hold
     - moves by 5 uV or less
     - a state that still moves has not settled, and the balance check cannot see it
   * - VOUT of the ac or noise analysis's own operating point against phase 1 of the transient
     - within 10 uV
     - the small-signal analysis must be made at the checked state (loopstab, bufstab, noise)

The 20 uV limit replaces the 10 mV balance of the earlier benches, which ringing states passed 5
to 41 C off. The settling check catches what the balance does not. With a hold of 300 us in fast
mode (``signoff sim signoff/martemp.toml terr --corner tt,ss_cold,ff_hot -j 2`` at commit 7f147d7,
stopped after 248 of its 360 runs), every one of the 30 samples at ss_cold, 105 C moved by 8 to
16 uV over the last 60 us, and one at tt, 105 C by 5.4 uV, while their balance lay within 5 uV.
The hold in fast mode is therefore 600 us.

terr still folds in the chopped residual: each sample adds the chop_offset limit of 60 uV through
the core's gain from VB - VQ2 to VPTAT, in the direction that makes its error larger.

Comparison with the settled transient
-------------------------------------
The bench dcsettle holds each phase for 2 ms in steps of at most 1 us and is run on a set of
samples once, not in CI. The table sets its held-phase error beside that of terr (err_held,
before the chopped residual is added), from the extracted ptat and chopamp. The reference is
``signoff sim signoff/martemp.toml dcsettle --corner tt,ss_cold,ff_hot --samples 4 --at
temp=-40,105 -j 1`` and the method is the terr run below, whose first four samples are the same
draws (their frozen offsets agree to 0.01 uV).

.. list-table:: held-phase error in C, method (terr) and settled reference (dcsettle)
   :header-rows: 1

   * - corner
     - temperature
     - sample
     - method
     - settled
     - difference (mK)
   * - tt
     - -40 C
     - 1
     - -0.04801
     - -0.04801
     - 0.0031
   * - tt
     - -40 C
     - 2
     - -0.25992
     - -0.25992
     - -0.0006
   * - tt
     - -40 C
     - 3
     - -0.60085
     - -0.60085
     - -0.0054
   * - tt
     - -40 C
     - 4
     - 0.10642
     - 0.10641
     - 0.0045
   * - tt
     - 105 C
     - 1
     - 0.28620
     - 0.28621
     - -0.0048
   * - tt
     - 105 C
     - 2
     - -0.21165
     - -0.21165
     - 0.0009
   * - tt
     - 105 C
     - 3
     - -0.55999
     - -0.55998
     - -0.0081
   * - tt
     - 105 C
     - 4
     - 0.13660
     - 0.13660
     - -0.0005
   * - ss_cold
     - -40 C
     - 1
     - -0.61636
     - -0.61636
     - -0.0003
   * - ss_cold
     - -40 C
     - 2
     - -0.82019
     - -0.82019
     - 0.0001
   * - ss_cold
     - -40 C
     - 3
     - -1.16761
     - -1.16761
     - -0.0016
   * - ss_cold
     - -40 C
     - 4
     - -0.42893
     - -0.42893
     - -0.0026
   * - ss_cold
     - 105 C
     - 1
     - -0.17606
     - -0.17606
     - 0.0024
   * - ss_cold
     - 105 C
     - 2
     - -0.66628
     - -0.66627
     - -0.0044
   * - ss_cold
     - 105 C
     - 3
     - -1.02250
     - -1.02250
     - 0.0006
   * - ss_cold
     - 105 C
     - 4
     - -0.29082
     - -0.29082
     - 0.0025
   * - ff_hot
     - -40 C
     - 1
     - 0.72024
     - 0.72024
     - 0.0011
   * - ff_hot
     - -40 C
     - 2
     - 0.50303
     - 0.50303
     - -0.0004
   * - ff_hot
     - -40 C
     - 3
     - 0.16825
     - 0.16825
     - -0.0013
   * - ff_hot
     - -40 C
     - 4
     - 0.84124
     - 0.84124
     - 0.0005
   * - ff_hot
     - 105 C
     - 1
     - 0.97328
     - 0.97327
     - 0.0056
   * - ff_hot
     - 105 C
     - 2
     - 0.47340
     - 0.47340
     - 0.0026
   * - ff_hot
     - 105 C
     - 3
     - 0.12543
     - 0.12542
     - 0.0017
   * - ff_hot
     - 105 C
     - 4
     - 0.78714
     - 0.78714
     - -0.0022

The largest difference is 0.008 mK, so the shorter hold and coarser steps of the dc benches cost
nothing in accuracy. The reference took 100 s a run on average (45.7 to 243.8 s, on a shared machine).

Cost
----
Every run takes one transient, so no run costs more for having no Newton solution. The whole terr
bench (``signoff sim signoff/martemp.toml terr --corner tt,ss_cold,ff_hot -j 2 --out
build/signoff/terr``, 360 runs, commit 34fd463) took 2,318 s of wall time on 2 cores, about 77
core-minutes, on a machine shared with other simulations. A run took 12.7 s on average (6.6 to
49.7 s, model load included). The earlier terr, Newton only, took 68 core-minutes in the
clean-clone CI run of 6780389 and gave no value in 118 runs.

The other dc benches were run with ``signoff sim signoff/martemp.toml BENCH --corner
tt,ss_cold,ff_hot -j 1`` at commit 9d59a54 (loopstab, bufstab and noise with the comments of the
next commit). Core-minutes are summed from the file times of each run's deck and log.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - core-minutes
     - core-minutes in the CI run of 6780389
   * - terr
     - 360
     - 76.2
     - 68.0
   * - slope
     - 6
     - 4.4
     - 4.7 for the five benches and the planted fault
   * - psr
     - 6
     - 3.5
     -
   * - loopstab
     - 6
     - 11.2
     -
   * - bufstab
     - 6
     - 11.7
     -
   * - noise
     - 3
     - 6.5
     -
   * - dcsettle (not in CI)
     - 24
     - 40.0
     -

loopstab, bufstab and noise cost most a run (112 to 129 s on average), because their operating
point is a transient in 1 us steps, run once for the check and again by the small-signal analysis.

Figures
-------
From the runs named under Cost, with the extracted ptat and chopamp. Every one of the 360 terr
runs printed its error, and every run of the other benches printed its figures.

.. list-table:: temp_error in C, the absolute mean plus 3 sigma of 30 samples (terr run named under Cost)
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
     - 105 C
   * - tt
     - 2.24
     - 3.39
     - 3.72
     - 3.55
   * - ss_cold
     - 2.55
     - 3.91
     - 4.10
     - 3.22
   * - ff_hot
     - 2.85
     - 2.78
     - 3.06
     - 4.17

.. list-table:: other dc rows, every corner and speed of the rows
   :header-rows: 1

   * - row
     - limit
     - figures
     - worst
   * - slope
     - 4.975 to 5.025 mV/K
     - 5.0096 to 5.0165 mV/K
     - 5.0165 mV/K (ss_cold, low power)
   * - supply_shift
     - within 0.25 C
     - 0.00005 to 0.0128 C
     - 0.0128 C (ff_hot, fast)
   * - loop_pm (voltage ratio alone, since replaced)
     - 45 deg or more
     - 63.7 to 84.4 deg
     - 63.7 deg (ff_hot, fast)
   * - buffer_pm
     - 45 deg or more
     - 67.4 to 96.0 deg
     - 67.4 deg (ff_hot, low power)
   * - noise (stretch)
     - 0.02 C rms
     - 0.0191 to 0.0255 C rms
     - 0.0255 C rms (ff_hot)

Mean VB - VAM lay within 5.3 uV in every run (terr, ff_hot, 105 C), the largest VOUT movement
over the last fifth of a hold was 0.48 uV, and the operating point of every small-signal analysis
lay within 0.16 uV of phase 1 of its transient. supply_shift at ff_hot in fast mode is back at the
0.013 C of its settled state. The noise estimate reads 0.0191 to 0.0255 C, against 0.0185 to
0.0244 C from Newton's states in the CI run of 6780389.

Earlier remedies
----------------
The benches first checked a 10 mV balance, then terr took only a Newton solution and the other dc
benches a 1 ms fallback transient. They are kept for the figures that were measured with them.

A state with VB more than 10 mV from VAM (five times the amplifier's frozen offset at 3 sigma) was
taken as off the sensor's operating point, and the bench printed an error in place of its figure. At tt, 105 C, 30 mismatch samples
(``signoff sim signoff/martemp.toml terr --corner tt --samples 30 --at temp=105``), every run
whose operating point Newton found (direct, gmin or source stepping) had VB - VAM within 0.05 to
1.44 mV, and each of the 10 runs that fell through to the 10 us transient had 27.7 to 32.0 mV.

The check alone is not enough, since the ringing passes through balance. In the clean-clone CI run
of 75392ec, 49 terr runs that ended on the 10 us transient passed it, and 14 of them gave errors of
5.0 to 7.9 C and -22 to -41 C; none of the 253 runs that Newton solved was beyond 5 C. terr
therefore took only a Newton solution (``optran 1 1 1 0 0 0`` switches the transient fallback
off), and a run without one gives no value. A fallback of 300 us in 1 us steps was tried on all
360 runs by hand: 107 fell through to it, 8 of them (all at -40 C) stopped in it with "timestep too
small", 4 at tt, 27 C ended at states 37 to 170 C off after 180 to 345 s each, and the bench took
235 core-minutes. Retrying the solution with the node guesses of a temperature 8 K higher or lower
rescued 1 of 3 rejected samples at 40 to 70 s a run.

slope, psr, loopstab, bufstab and noise, six runs or fewer each, set ``optran 1 1 1 1u 1m 0``
before their analyses, so that their fallback transient ran 1 ms in 1 us steps, past the ringing,
in both speeds. On 8 terr samples at ff_hot, 105 C, 300 us and 1 ms gave the same error to 1e-6 C,
and at tt, 105 C the settled transient gives VOUT within 5 nV of the point that source stepping
converged to. At ff_hot in fast mode the 10 us state had given 81.3 deg for loop_pm and 81.6 deg
for buffer_pm (CI run of 75392ec), where the settled state gives 76.6 and 84.2 deg
(``signoff sim`` after the change). These loop_pm figures came from the voltage ratio alone; the
design note "Loop phase margin read from a voltage ratio" gives the loop's margin.

psr solved both phases at 3.0 V and then at 3.6 V in one sweep of both sources. At ss_cold in fast
mode its first point then failed in every method, and the fallback transient stopped with "timestep
too small", where the same point in a sweep of the phase alone converged directly (2 s). psr then
solved each supply in its own sweep of the phase, after a reset with node guesses for that supply,
and subtracted the two means. The held-phase transients keep one reset for each supply.

Two comparisons in ngspice's control language
---------------------------------------------
In a ``let`` command ngspice reads ``>`` as output sent to a file: ``let dc_sign = real(loop[0]) > 0
? 1 : -1`` wrote an empty file named 0 into each run folder of loopstab and bufstab and set dc_sign
to 1 for any nonzero loop gain, and ``let pm_deg = dc_sign > 0 ? ...`` took the margin whatever the
sign; in a small deck run by hand, ``let s = y > 0 ? 1 : -1`` with y = -1 gives 1 and ``y >= 0``
gives -1. The guard against positive feedback thus did nothing (every nominal loop has positive gain
at 1 Hz, so no figure moved). psr's balance check, written the same way, read only the 3.6 V
solution. The three lines now use ``gt``; ``if`` conditions and ``>=`` were not affected.

Figures of the 1 ms fallback
----------------------------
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

In the CI run of 75392ec, the 253 terr runs that Newton solved give \|mean\| + 3 sigma of 2.3 to
4.8 C at every corner and temperature, but at ff_hot only 5 of 30 samples at 85 C and 8 at 105 C
are among them.

In the 300 us trial, 107 of the 360 terr runs fell through to the transient (47 at 105 C, 31 at 85
C, 19 at -40 C and 10 at 27 C) and 101 more needed source stepping; a run that converges directly
takes about 2 s, one that steps the sources 15 to 30 s. The direct solution itself is the remedy
still wanted.
