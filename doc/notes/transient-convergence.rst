Clocked transients stopping in the simulator
============================================

Symptom
-------
In the first circuit a third of the clocked runs stopped with "timestep too small" (38 of 120
chopofs runs, 11 of 60 ripple runs, and several wake, function and startup runs), most of them at
ff_hot. ngspice named an npn13G2 instance of the array, mostly Q1, and every stop came less than a
nanosecond into a clock edge. The same stop appeared in a deck of lvlshift and clkgen alone, which
has no bipolar device.

Findings
--------
Two separate faults were found.

* Self-heating of the units. With the array at K1 = 81 the operating point of the slope bench at
  ff_hot in low power failed in every stepping method after the model printed "The temperature
  limiting function received NaN", and the junction sweep of the drawn ptat at ff_hot took 1,429 s
  against 41 s without self-heating. At K1 = 81 a Q1 unit carries 74 nA and dissipates under 50 nW,
  under 1 mK of rise, so each unit has ``selft=0`` in the schematic (and in the netlist of the drawn
  cell). The terr bench on the nominal circuit, at every corner and at -40, 27, 85 and 105 C,
  moved by 0.0019 to 0.0030 K between the two settings.
* A Newton iteration that runs away at a logic edge. A small preload library
  (``tests/cases/edge_runaway/probe.c``) wraps the ``eval`` function of each OSDI model and prints
  the first instances whose residuals are not finite, with their terminal voltages. It was run on chopofs at ff_hot in low power, sample 1, and on a
  deck of the CLK and EN shifters with clkgen alone. In both, the first step that fails is an
  ordinary one about a nanosecond into a CLK edge. Its iterations do not converge, and the node
  voltages of clkgen grow over them to tens of volts (the internal bulk nodes of the PSP model
  first, 25 V at ``xclk.xm49``). ngspice then cuts the step by eight and tries again. The kit's MOS
  and resistors are OSDI models, and ngspice's OSDI load takes every new attempt from the last
  iterate (``CKTrhsOld``) where its own devices start from the predictor. The retry therefore
  starts from the runaway and runs further away, past 3.8 MV on the source node of
  ``xclk.xm29``, where PSP103 returns nan in its source residual. From then on every node is nan
  and every retry fails, so the run stops with "timestep too small" at whichever node ngspice
  checks first (EN) or at an npn13G2 of the array.

  The cause is thus one failed Newton attempt at a switching edge, which a circuit of native
  SPICE devices would survive. The remedy is to keep the first attempt from failing: smaller
  steps where the logic switches.

What was tried
--------------
.. list-table::
   :header-rows: 1

   * - remedy
     - set it was tried on
     - result
   * - ``selft=0`` on every npn13G2 unit
     - slope at ff_hot, low power (operating point); junction of the drawn ptat at ff_hot
     - both run; kept, for the reason above
   * - klu off, trapezoidal integration, reltol 1e-4 with trtol 7, rshunt off, gmin 1e-10, a 2 ns
       step cap, each alone
     - function at tt in low power, which stopped at 10.1026 us
     - each ran through that edge; not kept, since one run says little
   * - klu off; trapezoidal integration; cshunt off
     - loop_residual at tt in fast mode, which stopped at 100.6 ns
     - stopped at the same edge, at 1.101 us, and at 2.101 us
   * - each logic edge drawn as four straight pieces of one slope (breakpoints inside the edge)
     - lvlshift and clkgen alone, 12 copies of one tt deck with the clock shifted by 0.37 ns
     - 10 of 12 stopped before, none after; the 36 runs of chop_window all end; kept in both
       fixtures
   * - 50 fF of wiring on the EN, SPEED and CLK pins
     - chopofs on chopamp alone, 20 samples at tt in fast mode
     - 7 of 20 stopped before, none after; the whole set of 120 runs ends; kept in both fixtures
   * - four-piece edges and 50 fF pin wiring together
     - loop_residual at tt in fast mode; function at tt in low power
     - the loop_residual run still stops, at 7.6 us; the function run passes its former stop

   * - a step cap of 100, 50, 20 and 10 ns (was 100 ns)
     - chopofs at ff_hot in low power, 8 samples, schematic (the failing set: 6 of 8 stop at 100 ns)
     - 6, 2, 0 and 0 of 8 stop; run time 33 s at 100 ns, 41 s at 20 ns, 47 s at 10 ns (one run)
   * - truncation-error factor trtol 3 (was 7), 100 ns cap
     - the same 8 runs; chopofs at tt in fast mode sample 8, which stopped at 8.002 us with 20 ns
     - none stop; 44 s against 33 s for the run that ended before
   * - 5 fF cshunt (was 1 fF); CLK as a PWL with pieces repeated by ``r=``
     - the same 8 runs
     - 3 of 8 stop in each
   * - CLK as four quarter-swing PULSE sources in series, trtol 7, 100 ns cap (chopofs) and 20 ns
       (fast)
     - the same 8 runs; chopofs at tt in fast mode, 8 samples (sample 8 stopped before); loopres at
       tt in fast mode (stopped at 7.6 us); function at tt in low power (stopped at 186.1 us)
     - none stop; kept in chopofs and in the transient fixture

The last remedy is the one kept. A PWL source repeated with ``r=`` gives ngspice a breakpoint only
at the start of each repetition, so after the first period the four pieces of an edge no longer
restart the step: the stopped loopres run had tried to cross the whole 2 ns CLK edge from 7.600 to
7.602 us in one step (the probe shows the runaway at t = 7.602 us). A PULSE source gives a
breakpoint at each corner in every period, so four quarter-swing pulses in series draw the same
four-piece edge with a breakpoint at each piece. The first step after a breakpoint is a tenth of
the 0.5 ns piece, and the Newton iteration never has to follow a whole inverter transition in one
step. trtol 3 also worked on its set but costs a third more time everywhere.

What remains
------------
In the clean-clone CI run of 2026-12-26 (commit 59e4eda), with the drawn ptat and chopamp extracted,
every run of chopofs (240 in two configurations), function, wake, idd, hbtv and clkgen ends. These
still stop:

.. list-table::
   :header-rows: 1

   * - bench
     - stopped runs
     - where
   * - ripple
     - 19 of 60
     - 12 at the operating point (EN high from the start), 7 within a nanosecond after the end of
       a CLK edge, where clkgen's own nodes are still switching
   * - startup
     - 3 of 6
     - in the 20 us supply ramp, at 12.12 us (tt, both modes) and 15.85 us (ff_hot, fast)
   * - loopres
     - 1 of 6
     - at the operating point (ss_cold, fast)
   * - terr
     - 1 of 360
     - at the operating point (ss_cold, -40 C, sample 16)

The operating-point stops were rerun by hand with ngspice's own sparse solver in place of KLU, in
the start-up file that signoff writes. The terr run then ends (err_c -0.33 C). Of four ripple runs,
each run only to 1 or 8 us, past its operating point, three then start and the fourth (tt, fast,
sample 2) still fails its operating point. An ordinary
terr run takes 5.0 s with KLU and 5.1 s without, with the same result. The ripple run that stops
6.10257 us into the run at ff_hot in low power stops there with and without KLU. The whole ripple
bench at tt without KLU (``signoff sim signoff/martemp.toml ripple --corner tt --samples 10``, the
fixture's klu option taken out by hand) then stopped at the operating point in 4 of 10 fast-mode
runs, against 1 of 10 with KLU in the CI run, and at the same CLK edge in low power. Dropping KLU
is therefore not the remedy for the whole sensor, and the benches keep it. The operating point with
EN high from the start has several solutions (the latches of clkgen and the shifters, the start-up
circuit), and the node guesses do not yet pin all of them.

Second session of 2026-12-26
----------------------------
* **startup, the 20 us ramp.** The run at tt in fast mode, rerun by hand with only the 20 us ramp,
  stops at 12.12 us (VDD near 2 V), 18.7 ns after the end of a CLK edge. The OSDI probe shows the
  same runaway as above: clkgen's nodes pass 50 V and reach 12.6 kV within the failing step. With the
  transient fixture's truncation-error factor 40 replaced by ngspice's 7 the run passes the ramp and
  ends (ratio 0.98469, 902 s on a loaded machine); with the fixture's reltol 1e-3 in place of
  1e-4 the 1 us ramp stops too (tt, fast, at 0.61 us in the EN shifter). startup now runs with
  reltol 1e-4 and trtol 7.
* **Operating points with EN high from the start.** The ripple deck was copied and its transient
  replaced by an operating point alone, for all 60 runs
  (``signoff sim signoff/martemp.toml ripple`` in the copy). With the node guesses of the dc
  fixture (fitted to the solved extracted core) in place of the transient fixture's, 15 of 60
  operating points failed (3 and 6 at ss_cold in fast and low-power mode, 6 at ff_hot in fast
  mode), against 12 in the CI run with the old guesses; with ngspice's fallback transient
  lengthened to 1 ms in 1 us steps, more failed (2 of 10 at tt in fast mode, which had all
  passed), with "timestep too small" in the fallback transient. Neither change was kept. The held
  phase rings for about 120 us after a start from the guesses (design note "Operating points of the
  dc benches"), so a fallback transient of 10 us ends anywhere on that swing.

Third session of 2026-12-26
---------------------------
* **Crossing runs of the function bench.** Of the 8 whole-sensor runs at the two supply-low
  crossings (design note "Crossing runs", schematic of every cell), 6 stopped at trtol 40: at ss,
  -40 C in a Q1 unit of the npn13G2 array, at ff, 105 C in Q1 or in the EN level shifter. trtol 7
  ended the four at ss and the two at ff with 1 ns edges; the two at ff with 10 ns CLK edges still
  stopped in Q1 and ended at trtol 1 (707 and 745 s by hand) and at trtol 7 with reltol 1e-4 (843
  and 855 s). function runs at trtol 1.
* **A low-power run at ss_cold that stopped after 563.7 us** in a Q1 unit was a wake deck run by
  hand to 705 us; its circuit was oscillating, the start-up kick firing again every three chopper
  periods (design note "Start-up kick firing again in low power at ss_cold"). With the start-up
  circuit sensing the core's current, the same deck settles and its 305 us ran in 3.5 minutes.
* **The npn13G2 units themselves.** One unit with every terminal at 0 V has no direct operating
  point at 27 C (``make hot-op``); in copies of the kit's model, raising the quasi-saturation
  voltage vo or setting rci to zero gives one (design note "Operating points of the dc benches").
  The stops in Q1 above may share that cause; it was not shown on them.
* **Ripple runs that start from ngspice's fallback.** In the CI run of 6780389, three ripple runs
  (ff_hot fast sample 5, ss_cold sample 2 in both speeds) found no Newton operating point and
  started from the state 10 us into ngspice's transient fallback; they ended and printed 0.92, 2.46
  and 3.62 mV, the three largest figures, while the 41 runs that started from a Newton solution gave
  0.003 to 0.128 mV. At ss_cold in low power VOUT swings from 0.58 to 1.71 V over that record, so
  the figure is the loop settling, not ripple. The ripple deck does not yet refuse the fallback (as
  terr does with ``optran 1 1 1 0 0 0``); that change is left for a run of the whole CI.

Ripple runs started from the two held phases
--------------------------------------------
The ripple bench no longer starts from an operating point. Each of its three transients begins at a
first point solved with the loop's slow nodes held by ``.ic`` (VB, VAM, PG, the amplifier's Miller
node ``xamp.no``, VF and VOUT) together with the divider's slave latch, and dynamic gmin stepping
solves that point where the direct Newton iteration fails.

#. With EN high and CLK held low, the loop settles from the node guesses in the held phase, for
   300 us in fast mode and 1 ms in low power, in steps of a three-hundredth of that.
#. From that state, one CLK rising edge moves the divider to the other phase and CLK stays high
   while the loop settles for the same time. The frozen offset cancels in the mean of VB - VAM over
   the two held states, and a mean beyond 20 uV rejects the run, as do two states in one phase.
#. The chopped transient starts with the slow nodes held at the mean of the two held states, which
   is close to the chopped equilibrium, and records four chopper periods after 8 us (fast) or 50 us
   (low power).

The run is accepted when the chopped transient's first point is that mean (PG and VOUT within
100 uV) and VOUT moves by less than 1 mV between the first and the last chopper period of the
record. A run that fails a check prints an error line and writes no record, so it gives no figure.

The two-phase mean is not exactly the chopped equilibrium. The chopped loop keeps its own residual
VB - VAM, and VOUT moves towards it by the residual times the gain from VB - VAM to VOUT (about 27)
with the loop's time constant. The trend line takes out most of that drift. For an exponential drift
over the record, the part left in the figure is at most 2.5 % of the drift (``meas/ripple.py`` on
time constants of 2 to 8 us against the 4 us record of fast mode), so the 1 mV bound keeps it under
1 % of the 2.5 mV limit.

``reset`` clears the three flags of ngspice's ``optran`` command, so the deck sets them after each
``reset``. The first flag of ``optran`` is ngspice's ``noopiter``: 1 skips the direct Newton
iteration and starts with gmin stepping.

What was tried
~~~~~~~~~~~~~~
The remedies below were tried by hand on the decks that ``signoff sim`` writes, with the extracted
ptat and chopamp, reltol 1e-4 and trtol 7. Three of the runs started from ngspice's 10 us fallback
in the CI run of 6780389: ss_cold in fast mode, sample 2 (ss_cold fast 2), ss_cold in low power,
sample 2 (ss_cold slow 2) and ff_hot in fast mode, sample 5 (ff_hot fast 5). tt slow 1 and 2 are the
first two low-power samples at tt.

.. list-table::
   :header-rows: 1

   * - start
     - runs
     - result
   * - held phase by Newton, gmin and source stepping, then ngspice's held-phase transient for 1 ms
       in 1 us steps
     - ss_cold fast 2
     - all three Newton methods fail, and the transient from the last state of source stepping
       stops with "timestep too small" at ``xdut.xcore.enh``
   * - held phase by direct Newton, then ngspice's held-phase transient from its last iterate for
       25 us
     - ss_cold fast 2
     - ends, but VOUT is 0.46 and 0.35 V in the two phases (1.167 V settled) and the mean of
       VB - VAM is -59.6 mV, so the check rejects it
   * - the same for 300 us in 1 us steps, the other phase by guesses for the other divider state
     - ss_cold fast 2
     - VB - VAM is +0.879 and -0.878 mV in the two phases, mean 0.5 uV, both points in 32 s
   * - the same
     - ss_cold slow 2, ff_hot fast 5
     - the held-phase transient keeps the first divider state in both points, so both hold the
       chopper in the same phase
   * - the other phase by one CLK edge
     - ss_cold fast 2, ss_cold slow 2, ff_hot fast 5
     - two phases in each, mean VB - VAM within 0.5 uV
   * - the same
     - tt slow 1 and 2
     - ngspice's held-phase transient stops with "timestep too small" in a Q unit (``x213``) in
       tt slow 1 at 3.3 us steps and in tt slow 2 at 1 us steps, and ends in the other; the edge
       run of tt slow 2 ended in the phase of the first state
   * - held phases settled by transients of the deck's own from forced first points
     - tt slow 1 and 2
     - see the figures below
   * - chopped transient from one held phase (the former start)
     - ss_cold fast 2
     - VOUT moves by -2.26 mV over the record and VB - VAM averages 98 uV
   * - chopped start with VB, VAM, PG, VF and VOUT held, Newton only
     - ss_cold fast 2
     - falls through to ngspice's held-phase transient, which does not keep ``.ic`` nodes, and
       starts from one held phase
   * - the same with dynamic gmin stepping
     - ss_cold fast 2
     - converges, and the first point is exactly the mean, but VOUT then moves by 0.39 V over the
       record. With PG held and no offset at its inputs, the amplifier's Miller capacitor took a
       wrong charge.
   * - the same with the Miller node also held
     - ss_cold fast 2, ff_hot fast 5
     - VOUT moves by -281 and -642 uV over the record, with a chopped residual of -39 and -91 uV

Figures
~~~~~~~
Every run below ended with the deck of commit e8b2437 and printed a figure. They are hand runs of
the decks that ``signoff sim`` writes (extracted ptat and chopamp), with ``meas/ripple.py`` as the
configuration calls it, one ngspice thread each on the shared machine. The CI column gives what the
same run printed from ngspice's 10 us fallback in the CI run of 6780389, where the note above names
it.

.. list-table::
   :header-rows: 1

   * - run
     - VB - VAM held (uV)
     - mean (uV)
     - drift (uV)
     - residual (uV)
     - ripple (mV)
     - CI (mV)
     - wall (s)
   * - ss_cold fast 2
     - +879, -878
     - 0.5
     - -281
     - -39.4
     - 0.0380
     - 2.46 or 3.62
     - 338
   * - ss_cold slow 2
     - +813, -814
     - -0.5
     - 73
     - -15.8
     - 0.0372
     - 2.46 or 3.62
     - 283
   * - ff_hot fast 5
     - -270, +270
     - 0.0
     - -642
     - -90.6
     - 0.0151
     - 0.92
     - 337
   * - tt slow 1
     - +297, -296
     - 0.5
     - 16
     - 5.9
     - 0.0228
     - -
     - 287
   * - tt slow 2
     - +855, -856
     - -0.5
     - 33
     - -20.7
     - 0.0672
     - -
     - 338

Drift is the move of VOUT between the first and the last chopper period of the record, and
residual the mean of VB - VAM over the record. The whole bench of 60 runs has not been run with
this deck. At 280 to 340 s a run it would take about five core-hours, against 56.5 core-minutes in
the CI run of 6780389 at the fixture's reltol 1e-3 and trtol 40. Nearly all of a run is the chopped
transient at reltol 1e-4 and trtol 7, since the two held-phase transients take large steps.

Plain clock edges and one set of options
----------------------------------------
A user's deck drives CLK with a plain PULSE. To find a set of options under which such a deck ends,
the sensor bench was copied with CLK and EN as plain PULSE sources through 1 kohm, no pin load,
10 ns edges and 40 % duty, and run at tt with VDD at 3.6 V in fast mode, EN rising at 5 us, for
80 us (``signoff sim`` of a scratch configuration, one option set a copy, 2026-12-26, drawn ptat
and chopamp extracted). The configuration's gear and rshunt and cshunt applied to every copy.

.. list-table::
   :header-rows: 1

   * - options added
     - result
   * - reltol 1e-4, trtol 7 (ngspice's own)
     - stopped at 11.10 us, at a CLK edge, "trouble with node" in the EN level shifter (5.3 minutes)
   * - reltol 1e-4, trtol 7, 50 fF on EN, SPEED and CLK
     - stopped at 12.10 us in a Q1 unit (6.2 minutes)
   * - reltol 1e-4, trtol 15, 50 fF on the pins
     - stopped at 5.60 us in a Q1 unit (2.1 minutes)
   * - reltol 1e-3, trtol 40, chgtol 1e-17
     - stopped at 5.86 us in a Q1 unit
   * - reltol 1e-4, chgtol 1e-17 and 1e-16 (charge tolerance of the small logic devices tightened)
     - had not ended after 35 and 28 minutes; stopped by hand
   * - reltol 1e-4, trtol 1
     - had not ended after 71 minutes; stopped by hand

Every stop lay within a few microseconds of EN or at a CLK edge, and the Q1 stops name the first
unit of the 81 on VA. No set that ends in a time CI can carry was found, so the sensor bench keeps
the transient fixture's edges, each drawn as four quarter-swing pieces with 50 fF of pin wiring,
and the fixture's options (reltol 1e-3, trtol 40). The same bench with reltol 1e-4 and trtol 7 took
34 minutes in low power at tt against 7 minutes (1e-3, 40), and gave the same wake-up within
1.3 us, the same error within 0.011 C, and a loop residual of 6.0 uV against 2.3 uV; in fast mode
it had not ended after 39 minutes, where the fixture's options took 9. R2.1 and R2.11 of the design
review stay open in ``signoff/pending``.

The assignment of the two CLK waveforms to the speeds was then tried both ways at the fixture's
options (``signoff sim signoff/martemp.toml sensor`` at the three corners and scratch copies,
2026-12-26). With 10 ns edges and 40 % duty in fast mode the runs at ss_cold and ff_hot stopped
12.1 and 11.8 us into the run, in a Q1 unit and at node EN. With 1 ns edges and 60 % duty in fast
mode and 10 ns edges and 40 % duty in low power, every run ended, in 9 to 10 minutes fast and 7
to 10 minutes in low power, and the bench keeps that assignment. In the low-power run at ss_cold
the chopper did not divide: over the last 120 us P1 rose after 8, 12, 20 and 24 us, and P2 rose
at single CLK periods, while CLKH rose every 4 us (scratch copy saving P1, P2 and CLKH). chop_window
runs the same CLK waveform at ss_cold in low power at reltol 1e-4 and trtol 7 and divides, so the
fixture's looser step control is the suspect; it was not shown. ``meas/sensor.py`` counts P1's
periods over the final window and prints no figure when one differs from the chopper period by
more than 1 %, so that run gives none.

The ripple deck of the section above was then run at the transient fixture's options, to bring its
cost near the CI budget (scratch copies, two samples each, 2026-12-26). At ss_cold both runs ended
in both speeds, at about 1.5 minutes a run fast and 2 minutes in low power, but at ff_hot in low
power both runs stopped 6.10 us into a transient, at a CLK edge in a Q1 unit, as in the CI run of
6780389. With trtol 7 and reltol 1e-3 one of the two still stopped (8.12 us); with reltol 1e-4 and
the fixture's trtol 40 both ended, in about 3.5 minutes a run, and gave 0.042 and 0.116 mV. The
whole bench at reltol 1e-4 and trtol 40 was then started at tt: the runs took 4.3 to 5.2 minutes
each on the loaded machine, about 300 core-minutes for the 60, and fast sample 9 stopped 0.117 us
into its second held phase, at the CLK edge, in the EN level shifter. Since runs stop at either
setting, the ripple deck keeps the fixture's options, at about a third of the cost.

The transient fixture's options on startup, clkgen and chopofs
---------------------------------------------------------------
Each of the three benches was run with its own options replaced by the transient fixture's
(reltol 1e-3, trtol 40, itl4 100, klu on top of the configuration's gear) in a copy of the deck,
with ``signoff sim signoff/martemp.toml BENCH --corner C`` on the circuit of e648a48 (schematic of
the undrawn cells, extracted ptat and chopamp, 2026-12-27). Minutes are wall time of one ngspice
thread on the shared machine. None of the three keeps every run going at those options, so every
deck keeps its own.

startup
~~~~~~~
Ratio of the 1 us and 20 us ramps, read 30 us (fast) or 150 us (low power) after the ramp as the
deck does, and read over four chopper periods from 40 us (fast) or 400 us (low power) after the
ramp, past the wake-up limits.

.. list-table::
   :header-rows: 1

   * - corner, speed
     - present read
     - minutes
     - read after the limit
     - minutes
   * - tt, fast
     - 1.0018, 0.9838
     - 6.1
     - 0.9968, 0.9957
     - 8.8
   * - tt, low power
     - 0.9809, 0.9399
     - 3.6
     - 0.9970, 0.9970
     - 9.2
   * - ss_cold, fast
     - 0.9827, 0.9455
     - 6.7
     - 0.9967, 0.9928
     - 8.7
   * - ss_cold, low power
     - 0.5484, 0.5173
     - 3.6
     - 0.9983, 0.9983
     - 9.3
   * - ff_hot, fast
     - 1.0032, 0.9997
     - 6.0
     - 1.0022, 1.0020
     - 8.2
   * - ff_hot, low power
     - 1.0010, stopped
     - 1.6
     - not run
     -

At ff_hot in low power the 20 us ramp stopped 2.874 us into the ramp with "timestep too small" in
an npn13G2 unit of ptat (``x294``). Both versions of the deck take the same steps up to that
point. Read as the deck does, the ratios move from the CI run's (0.591 and 0.539 at ss_cold and
0.944 at tt after the 20 us ramp, in low power) to 0.548, 0.517 and 0.940, and ss_cold in fast mode
after the 20 us ramp falls to 0.946, below the 0.95 limit. These reads are taken while the output
still moves. Read after the limit, the ratio lies within 0.993 to 1.002 in every run that ended,
and a run of that version takes about 9 minutes.

The stop was tried with two other sets on the version read after the limit:

* trtol 7 with reltol 1e-3: the 20 us ramp alone at ff_hot in low power passed the stop (a copy of
  the run's deck, 40 us). In the whole deck the run at ss_cold in low power then stopped 0.653 us
  into the 1 us ramp, in the ptat unit ``x213``, and the run at ff_hot in low power had not ended
  after 15.5 minutes (1.0030 after its first ramp).
* reltol 1e-4 with trtol 40: the run at ff_hot in low power had not ended after 14.5 minutes
  (1.0030 after its first ramp).

Each set costs more than half again the fixture's 9 minutes a run and still leaves a stop open,
so startup keeps reltol 1e-4 and trtol 7 and its reads at 30 and 150 us.

clkgen
~~~~~~
At the fixture's options 6 of the 36 runs stopped with "timestep too small" at CLK edges (all four
10 ns cases at tt, ss_cold with 40 % duty and 10 ns edges in fast mode, ff_hot with 60 % duty and
1 ns edges in fast mode), 3 lost edges (ss_cold, 10 ns), 26 printed no figure because the deck's
edge count found P1 falling before it rose, and one gave a window of -1.81 ns (ss_cold, 60 %, 5 ns,
low power). The count starts 1 ns before the first P1 rise, and ``meas`` skips a crossing whose
step began before ``td``. With steps of up to 5 ns the rise itself was skipped. In a copy that
starts the count in the middle of the dead time before that rise and draws CLK as four
quarter-swing pulses, as the fixture does, the 8 runs at tt with 1 and 5 ns edges gave windows of
-1.49 to +1.63 ns (0.41 to 0.42 ns at reltol 1e-4) and dead times of 13.3 to 14.7 ns (15.2 to
15.7 ns), and both 10 ns cases with 40 % duty still stopped. At the fixture's options the time step
is too coarse for a window of a few hundred picoseconds.

chopofs
~~~~~~~
.. list-table::
   :header-rows: 1

   * - options
     - runs
     - stopped
     - \|mean\| + 3 sigma of the runs that ended (uV)
     - minutes a run
   * - reltol 1e-4, trtol 15 (the deck's)
     - tt fast, samples 1 to 5
     - none
     - 121.9 (39.2, 85.0, 58.1, 29.4 and 66.8)
     - 1.15 to 1.4
   * - reltol 1e-3, trtol 40 (the fixture's)
     - tt, 20 samples in each speed
     - 3 of 20 fast (samples 12, 18, 19), 2 of 20 in low power (12, 18)
     - 173.5 fast (mean 18.5, sigma 51.7), 76.6 low power
     - 0.37 fast, 0.17 low power
   * - reltol 1e-3, trtol 40
     - ss_cold and ff_hot, samples 1 to 5 in each speed
     - ss_cold: 2 of 5 fast (1, 5), 1 of 5 in low power (5); ff_hot: none
     - 130.3 fast and 108.2 low power at ss_cold, 114.6 and 85.4 at ff_hot
     - 0.2 to 0.4
   * - reltol 1e-3, trtol 15
     - tt, 20 samples in each speed; ss_cold fast, samples 1 to 5
     - none at tt; 4 of 5 at ss_cold (2 to 5)
     - 167.8 fast, 80.0 low power at tt
     - 0.54 fast, 0.25 low power
   * - reltol 1e-4, trtol 40
     - 105 of the bench's 120 runs (all but tt low power 12 to 20 and ff_hot low power 15 to 20)
     - 1 (ff_hot low power, sample 3, 32.0 us, EN level shifter)
     - 178.1, 165.3 and 198.4 fast at tt, ss_cold and ff_hot; 95.7 low power at ss_cold
     - 0.9 to 1.2 fast, 0.4 to 0.55 low power

Every stop was "timestep too small", 0.5 to 1.3 ns after the end of a CLK edge or 16 to 18 ns
after a rising edge (where the phases switch), reported at EN, CLK or the EN level shifter. On the
same sample the offset moved by 2 to 13 uV between the deck's options and the fixture's (tt fast,
samples 1 to 5) and by up to 38 uV between the two loose sets (tt fast, sample 7), against a sample
spread of 52 uV. The figures themselves stay within that spread of the CI run's (177.6 uV at tt
fast), so the stops, not the figures, rule the fixture's options out for chopofs.

With reltol 1e-4 and the fixture's trtol 40 the figures are those of the deck's trtol 15: tt fast
samples 1 to 5 moved by at most 0.9 uV, and the fast figures at the three corners lie within
0.7 uV of the CI run's (177.6, 165.3 and 197.7 uV). A fast run took 1.05 minutes against 1.23 at
trtol 15 (tt, on the same machine), but one low-power run at ff_hot stopped, so chopofs keeps
trtol 15.

Plain clock edges and a divider of long devices
-----------------------------------------------
With a plain 10 ns PULSE on CLK at the fixture's options, ngspice crosses a CLK edge in steps of
about a third of the edge: after the breakpoint at the start of the edge it took 1, 2 and then
3.5 ns, and within the last step CLK passed the shifter's threshold and CLKH and P1 both switched
rail to rail. The PSP models have no limiting of the Newton update, so in such a step a node moves
by roughly the step times its own slew rate in the first iterations. The probe library showed
iterates past 20 V at every CLK edge, even with 1 ns edges. Most of these recover. Some reach nan
and the run stops, and others converge with a latch of the divider in the wrong state, so P1 skips
or adds a period. With reltol 1e-4 and trtol 1 the same decks divide correctly, so the skips are
not a fault of the circuit.

Slower logic in clkgen avoids this. With the logic gates of clkgen (the input NAND, the clock
buffers, the flip-flop with its non-overlap NORs and keepers, the phase buffers, and the gates after
the delay cell, M1 to M52 and M59 to M68) at ten times their channel length and the same width,
every run below ended with a plain 10 ns or 1 ns CLK and no pin load on CLK, and P1 divided in each.
That cell was not kept, because it fails chop_window: the P1 minus P2 window grew from 0.44 to
3.54 ns at ss_cold and to 3.22 ns at tt (limit 2 ns), the dead time at tt fell to 9.7 ns, and
clkgen drew 15.8 uA at tt in fast mode against 6.9 uA (``signoff sim signoff/martemp.toml clkgen``,
12 runs at ss_cold and one at tt). The growth of the window was not traced. It is most likely the
extra buffer stage on the P2 side, now slow. Slowing only the flip-flop (M9 to M46 at five times L)
still left 4 of 12 small-deck runs stopping at tt.

The cause was found on a small deck: the CLK and EN shifters with clkgen and the chopper's gate
loads, the plain PULSE on CLK, EN rising at 5 us, 60 us at the fixture's options, in 12 copies with
the clock shifted by 0.37 ns. Every stop of the present cells came after EN, and the first runaway
was always at the stack node of clkgen's input NAND.

.. list-table::
   :header-rows: 1

   * - change (small deck, 10 ns edges, fast mode)
     - corner
     - stopped
     - P1 periods wrong
   * - none
     - tt
     - 12 of 12, at 5.1 to 13.6 us
     - in most
   * - lvlshift input inverters as hv devices; at L = 0.5 um
     - tt
     - 9 and 12 of 12
     - not counted
   * - RC at the clkgen input (31 kohm, 100 fF); 6 kohm with 0.5 pF; input NAND stack swapped
     - tt
     - 4, 12 and 12 of 12
     - in every run that ended
   * - RC of 3 or 6 ns in the toggle feedback
     - tt
     - 12 of 12
     - yes
   * - lvlshift output inverters at L = 2 um
     - tt
     - none
     - the divider stopped after one toggle
   * - clkgen input as a plain inverter, without the ENH gate (diagnostic)
     - tt
     - 1 of 12
     - 24 in 11 runs
   * - 200 fF on every clkgen node; on every lvlshift node (diagnostic)
     - tt
     - none; 12 of 12
     - none in the first
   * - logic gates of clkgen at 2.5 times L
     - tt, ss_cold, ff_hot
     - 0, 6 and 1 of 12
     - at ss_cold in every run
   * - 5 times L
     - tt at 3.6 V, ss_cold, ff_hot
     - 8, 4 and 0 of 12
     - none
   * - 10 times L
     - tt at 3.6 V, ss_cold; ss_cold in low power (3 copies)
     - none
     - none

The whole sensor at tt and 3.6 V in fast mode with 10 ns edges, 20 us long, stopped at 7.60 us
with the present cells, at 15.61 us with hv input inverters, at 12.80 us with L = 0.5 um input
inverters and at 17.11 us with the RC at the clkgen input. With clkgen's logic at five times L
(80 us at tt) it ended at 3.3 V and stopped at 19.60 us at 3.6 V, and its low-power run at ss_cold
skipped a chopper period.

.. list-table::
   :header-rows: 1

   * - whole sensor, clkgen logic at 10 times L, plain CLK
     - wake (us)
     - error (C)
     - current (uA)
     - residual (uV)
   * - tt, fast, 1 ns, 60 %
     - 40.20
     - -0.911
     - 87.02
     - 2.75
   * - ss_cold, fast, 1 ns, 60 %
     - 48.02
     - -0.340
     - 71.73
     - 16.15
   * - ff_hot, fast, 1 ns, 60 %
     - 33.95
     - 0.954
     - 103.44
     - -30.02
   * - tt, fast, 10 ns, 40 %
     - 39.72
     - -0.928
     - 86.62
     - -0.46
   * - ss_cold, fast, 10 ns, 40 %
     - 47.95
     - -0.355
     - 71.80
     - 12.82
   * - ss_cold, low power, 10 ns, 40 %
     - 283.28
     - -0.382
     - 20.69
     - 15.03

These are ``signoff sim`` runs of the sensor bench and of a copy with the two CLK waveforms swapped
between the speeds (schematic of every cell but the drawn ptat and chopamp, 5 to 10 minutes each).
The low-power runs at tt and ff_hot and the low-power runs with 1 ns edges were not run.

Ripple runs that stop after a CLK edge
--------------------------------------
Two of the ripple runs that stopped in the clean-clone CI run of 128ef52 were run again with the
probe library (``make edge-runaway`` builds it) on the decks that ``signoff sim`` writes, at the
fixture's options. At tt in fast mode, sample 7 stopped 17 ns after a rising CLK edge, where P2
rises after the delay cell. The first iterate out of range was at ``second_stack``, the node
between the two PMOS of the NOR that drives ``second``, at 242 V. At ff_hot in low power, sample 1
stopped 0.57 ns after the end of a falling CLK edge, and the first node out of range was
``master_nor_stack``, the same node of the flip-flop's master NOR, at 23 V. Both nodes float
whenever both series PMOS are off, so in the Newton iteration they have only their junctions and
the 1 fF of ``cshunt`` to hold them.

Each change below was made in a copy of the stopped decks (tt fast samples 7 and 10, ff_hot
low-power samples 1 and 2), with the sensor's low-power run at ss_cold as a check on the rest of
the bench set.

.. list-table::
   :header-rows: 1

   * - change
     - ripple runs ended
     - other effect
   * - chopped transient with steps capped at 2 ns
     - tt fast 7 and 10; ff_hot low power 1 stopped at the same time, 6.10257 us
     - 2.4 times the time of a fast run
   * - steps capped at 5 ns
     - tt fast 7; tt fast 10 stopped at 6.35 us and ff_hot low power 1 at 22.1 us
     -
   * - trtol 7 for the chopped transient
     - tt fast 7; ff_hot low power 1 stopped at 8.116 us, 16 ns after a rising edge
     -
   * - ``cshunt`` 10 fF in the configuration's options line
     - all four
     - the low-power ff_hot runs took 187 s against about 90 s; the sensor's low-power run at
       ss_cold then stopped at 164 us. A second ``.options cshunt`` line later in the deck left
       the figures unchanged to the last digit, so ngspice evidently takes ``cshunt`` from the first
       line
   * - 20 fF from each of the seven stack nodes of clkgen to VSS (diagnostic copy)
     - tt fast 7, ff_hot low power 1
     - the sensor's low-power run at ss_cold stopped at 313.7 us, and a plain 10 ns CLK at tt
       stopped at 12.3 us, where the first runaway was ``clock_gated_bar``, the input NAND's output

Each of these moves a stop rather than removing it, which agrees with the section above: the step
across a switching gate of clkgen is too long for an unlimited Newton update, and the remedy has to
act on the whole of clkgen's switching.

A divider that takes plain clock edges
--------------------------------------
A clkgen of longer devices ends every run of the small deck with plain CLK edges and meets
chop_window and chop_period, and it is now the cell of the product (``LONG`` in
``xschem/clkgen_sch.py``; the
sections "The loop residual with the divider of long devices" and "One set of options" below say
why). Its loop residual at ff_hot in fast mode misses its limit (``loop_residual`` in
``signoff/pending``). It is called the candidate in the runs below, made before it was kept, and "present cell" there means the cell of minimum length. In it, the divider (M1 to M46: the input NAND, the clock buffers, the
non-overlap NORs, the latches, their keepers and the data inverter) and the two NOR gates after the
delay cell (M61 to M68) have ten times their channel length at the same width (4 um PMOS, 4.5 um
NMOS, 10 um for the keepers), and the delay cell's rppd resistors are shortened from 115 to 60 um to keep
the dead time. The phase buffers, the delay cell inverters, the ``late`` inverter and the output
drivers keep their size. With it, the transient fixture drives CLK with one plain PULSE and no
wire capacitance on CLK.

The small deck of the section "Plain clock edges and a divider of long devices" was run in 12 copies with the clock shifted by 0.37 ns, at
the fixture's options, 60 us each (about 35 s a run). A run counts when it ends and P1 has 53
rises after 7 us, each 1 us apart within 2 ns.

.. list-table::
   :header-rows: 1

   * - cell
     - tt at 3.6 V, 10 ns, 40 %
     - tt at 3.6 V, 1 ns, 60 %
     - ss_cold, 10 ns
     - ss_cold, 1 ns
     - ff_hot, 10 ns
     - ff_hot, 1 ns
   * - divider (M1 to M46) at 10 times L
     - 0 of 12 stopped
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 4 of 12
   * - divider and P1, P2 gates (M61 to M68) at 10 times L, rppd 60 um
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - 0 of 12

In the ff_hot runs of the first cell the probe library showed the runaway at ``phase_buffered``,
``first``, ``second`` and ``second_stack`` (up to -470 V), about 70 ns after the CLK edge, where
the slowed divider now switches the phase, with the time step far from any breakpoint. The
windows of the candidates on the chop_window deck (fast, 40 %, 1 ns edges):

.. list-table::
   :header-rows: 1

   * - cell
     - window (ns), tt / ss_cold / ff_hot
     - dead time (ns)
     - clkgen current at tt (uA)
   * - present, minimum L
     - 0.42 / 0.45 / 0.45
     - 13.5 to 17.7
     - 6.93
   * - divider at 10 times L
     - 0.10 / 0.19 / 0.22
     - 13.5 to 17.7
     - 12.40
   * - every logic gate at 10 times L
     - 3.22 / not run / not run
     - 9.7 to 19.4 (tt)
     - 15.79
   * - as above, ``late`` inverter (M59, M60) twice as wide
     - 2.23 / 2.75 / not run
     - 11.0 to 22.4
     - 15.62
   * - divider and P1, P2 gates at 10 times L, rppd 115 um
     - 0.80 / 1.03 / 0.78
     - 18.4 to 23.6
     - 14.40
   * - as above, rppd 60 um (candidate)
     - see below
     - 13.5 to 16.8
     - 14.13

The candidate met chop_window and chop_period in all 36 runs of ``signoff sim
signoff/martemp.toml clkgen --corner C -j 2`` (schematic, reltol 1e-4 of the bench): window 0.60
to 0.64 ns at tt, 0.85 to 0.88 ns at ss_cold and 0.57 to 0.62 ns at ff_hot, period error within
0.013 ns, dead time 13.5 to 16.8 ns. About 4 minutes a corner on two threads.

With the candidate, clkgen draws 7.2 uA more at 2 MHz and 0.9 uA more at 250 kHz
than the cell of minimum length.

The sensor bench was then run with the candidate and the plain CLK of the fixture (1 ns edges at
60 % duty in fast mode, 10 ns at 40 % in low power) at the three corners, ``signoff sim
signoff/martemp.toml sensor --corner tt,ss_cold,ff_hot`` on the circuit of the candidate (schematic
of the undrawn cells, extracted ptat and chopamp, 2026-12-27). Every run ended, and P1 divided in
each, the ss_cold low-power run included. The loop residual moved, so the timing of P1 and P2
against Q needs a look before the candidate becomes the cell.

.. list-table::
   :header-rows: 1

   * - run
     - wake-up (us)
     - error (C)
     - supply current (uA)
     - loop residual (uV)
     - present cell, four-piece edges
   * - tt, fast
     - 40.76
     - -1.129
     - 83.40
     - -40.48
     - 40.91 us, -1.053 C, 75.83 uA, -25.55 uV
   * - ss_cold, fast
     - 49.83
     - -0.428
     - 71.27
     - -1.95
     - 47.77 us, -0.331 C, 17.83 uV
   * - ff_hot, fast
     - 24.75
     - 0.739
     - 100.97
     - -71.11 (limit 60)
     - 29.42 us, 0.805 C, -58.94 uV
   * - tt, low power
     - 198.36
     - -0.917
     - 24.36
     - 0.73
     - 198.56 us, -0.915 C, 23.21 uA, 1.23 uV
   * - ss_cold, low power
     - 285.96
     - -0.403
     - 20.52
     - 8.52
     - no figure (P1 skipped periods)
   * - ff_hot, low power
     - 160.12
     - 1.112
     - 29.32
     - -6.23
     - 160.28 us, 1.110 C, -6.81 uV

The other clocked benches were then run with the candidate in the same way (``signoff sim
signoff/martemp.toml BENCH``, schematic of the undrawn cells, extracted ptat and chopamp,
2026-12-27, on a machine shared with other runs):

* ripple at tt and ss_cold in both speeds and at ff_hot in low power: all 50 runs ended, the 9 of
  them that had stopped in the clean-clone CI run of dbd0526 (tt fast 7 and 10, tt low power 10,
  ss_cold fast 5, ss_cold low power 5, ff_hot low power 1, 2, 8 and 10) among them. The samples gave
  0.0067 to 0.117 mV, and the row's worst was 0.173 mV at ff_hot in low power (limit 2.5 mV).
  ff_hot in fast mode was not run.
* chopofs at tt in fast mode: all 20 runs ended, 176.2 uV (|mean| + 3 sigma) against 177.6 uV with
  the present cell. The first five samples moved by 2 to 8 uV.
* startup in low power: 1.0009 and 1.0015 at ff_hot, 0.666 and 0.540 at ss_cold, 0.987 and 0.944
  at tt (1 us and 20 us ramps), as with the present cell, since the ratio is still read 150 us
  after the ramp. In fast mode every run ended: 1.0038 and 0.9844 at tt, 0.988 and 0.956 at
  ss_cold, 1.0043 and 1.0002 at ff_hot, so 3 of 12 ratios lie outside 0.95 to 1.05, the same three
  as with the present cell.
* ripple at ff_hot in fast mode: all 10 runs ended at the transient fixture's options, worst
  0.0698 mV (``signoff sim signoff/martemp.toml ripple --corner ff_hot``, fast mode, 2026-12-27).
* hbtv at the three corners with a plain 2 ns CLK at the transient fixture's options: every run
  ended, 0.624, 0.734 and 0.495 V at tt, ss_cold and ff_hot (``signoff sim signoff/martemp.toml
  hbtv``, 2026-12-27).
* chopofs at ss_cold in fast mode: all 20 runs ended, 167.8 uV against 165.3 uV with the minimum-length
  cell (``signoff sim signoff/martemp.toml chopofs --corner ss_cold``, 2026-12-27).

The loop residual with the divider of long devices
--------------------------------------------------
The candidate moved the loop residual at ff_hot in fast mode from -56.8 uV (present cell, the
same sensor deck with a plain CLK at 1 ns and 60 %) to -71.1 uV. The long devices slow the
divider, so the first suspect was Q, which the divider drives without the delay cell of P1 and P2.
``signoff sim signoff/martemp.toml clkgen`` at 1 ns edges and 60 % duty in fast mode gave, as
Q's edge minus the edge of the phase it should follow (tt / ss_cold / ff_hot):

.. list-table::
   :header-rows: 1

   * - cell
     - Q rise minus P1 rise (ns)
     - Q fall minus P2 rise (ns)
   * - present, minimum L
     - -0.04 / -0.11 / +0.02
     - -0.42 / -0.49 / -0.38
   * - candidate
     - -3.4 to -4.3 at the three corners
     - -3.4 to -4.3

P1B minus P1 stayed about -0.5 ns in both cells, and P1's 10 to 90 % rise went from 0.65 to
0.78 ns. Two variants brought Q back to P1's timing, each on the whole sensor at ff_hot in fast
mode (``signoff sim signoff/martemp.toml sensor --corner ff_hot --at speed=1``):

.. list-table::
   :header-rows: 1

   * - clkgen
     - Q minus P1 (ns)
     - window (ns, tt)
     - loop residual (uV)
   * - present, minimum L
     - about 0
     - 0.42
     - -56.84
   * - candidate
     - -3.4 to -4.3
     - 0.60 to 0.64
     - -71.11 (twice)
   * - candidate, Q from a copy of the P1 gate (a NOR of ``late_bar`` and VSS at the sizes of M61
       to M64) driving the Q buffers
     - about 0
     - 1.34
     - -68.40
   * - as above, the copy's pull-down 1.5 um wide and the ``late`` inverter (M57, M58) twice as
       wide (2.4 um and 0.8 um)
     - -0.24 to -0.77 (rise -0.45)
     - 0.50 to 1.02
     - -83.89

Aligning Q does not bring the residual back, and the residual moves by 15 uV between variants
whose phases differ by a fraction of a nanosecond, so its figure at ff_hot is set by sub-ns details
of the chopper's charge injection rather than by Q. The candidate is kept as drawn and run; the
variants were not kept. ``loop_residual`` stays in ``signoff/pending`` with -71.1 uV at ff_hot in
fast mode, and the output chopper's redesign (design review R2.2) is where it is to be met.

One set of options
------------------
With the candidate clkgen every clocked bench was tried at one set, the transient fixture's
``method=gear reltol=1e-3 trtol=40 itl4=100 klu``, now in ``benches/tran_options.spice``, which the
fixture includes and the README's section "Simulating martemp in a deck" gives users. The CLK of
every bench is one plain PULSE with no pin wiring.

* sensor, ripple and hbtv run at that set. chopofs ran at it until one of its runs stopped there
  (chopofs item below) and now runs at reltol 5e-4.
* clkgen (chop_window): at the set, the window read 6.7 ns at tt in fast mode against 0.64 ns at
  reltol 1e-4, and the period error 2.65 ns: with edges of 1 ns the step the truncation error
  allows at trtol 40 is longer than the window it has to resolve. reltol 1e-3 at trtol 7 read
  windows up to 0.5 ns too low and stopped 1 of 36 runs (ss_cold, 60 %, 5 ns edges, fast mode,
  node ``clk``); a step cap of 0.25 ns at trtol 40 read 0.643 ns in 49 s against 37 s at reltol
  1e-4. The bench keeps reltol 1e-4 at ngspice's trtol 7, with which its 36 runs ended and met
  chop_window at every corner (section above).
* chopofs (chop_offset): at the set all 20 runs at tt in fast mode ended and gave 164.25 uV
  against 176.23 uV at reltol 1e-4 and trtol 15; samples 1 to 5 read 32.23, 73.30, 42.79, 11.46
  and 56.77 uV against 33.79, 77.03, 52.13, 25.71 and 64.03 uV, up to 14.2 uV apart on a limit of
  60 uV. With the plain 2 ns CLK edge in place of four pieces, the tighter set became costly: sample
  1 at tt in fast mode took 95 s at the set, 292 s at reltol 1e-4 and trtol 15 with the cell of
  minimum length, and more than 6 minutes, unfinished, with the divider of long devices (single runs on a machine
  whose host took 20 to 40 % of its time). In a clean-clone CI run of ca5050d, stopped after its chopofs
  runs had shown the cost, the first 38 runs took 79.5 core-minutes, about 250 for the bench's 120,
  so it runs at the set, and a figure near the limit is to be confirmed at the tighter
  set. In the clean-clone CI run of fe67115 all 120 runs ended at the set, in 93.2 core-minutes on
  the throttled machine: 222.7 uV at ff_hot, 164.3 uV at tt and ss_cold in fast mode, 75.4 to
  128.6 uV in low power (tt in low power: 84.7 uV at reltol 1e-4 and trtol 15). With chopamp's
  second stage doubled (design note "Loop phase margin read from a voltage ratio"), one run of the
  clean-clone CI run of d4f16dc stopped at the set: tt in fast mode, sample 17, at 16.6 us with
  "timestep too small" and every node of the bias block at NaN (the OSDI probe of ``make
  edge-runaway``, run on that deck, showed runaways in the CLK shifter and clkgen at 10 us before
  it). Over the 120 runs (``signoff sim signoff/martemp.toml chopofs --corner tt,ss_cold,ff_hot``,
  2026-12-28), Sparse in place of KLU ended sample 17 but stopped tt in low power, sample 9, at
  20.0 us; trtol 20 stopped ss_cold in fast mode, sample 9, at 23.6 us; reltol 5e-4 ended all 120,
  in 81.4 core-minutes against 60.9 at the set, and gave 260.2 uV at ff_hot in fast mode against
  246.0 uV at the set. chopofs runs at reltol 5e-4.
* startup, read after the wake-up limits as design review R2.5 asks (four chopper periods from
  40 us or 400 us after the ramp), in low power (``signoff sim signoff/martemp.toml startup
  --at speed=0``, 2026-12-27, on a machine running eight to ten simulations):

  .. list-table::
     :header-rows: 1

     * - options and CLK
       - tt (1 us, 20 us ramp)
       - ss_cold
       - ff_hot
     * - the set, 2 ns edges
       - 20 us ramp stopped at 176.1 us; the 1 us ramp not recorded
       - 0.9983; the 20 us ramp not run to its end
       - not recorded
     * - the set, 10 ns edges at 40 % as in the sensor bench
       - 1 us ramp stopped at 136.1 us; 0.9970 after the 20 us ramp
       - 0.9983, 0.9983
       - 1.0029 after the 1 us ramp
     * - the set, 2 ns edges, 20 fF on the CLK shifter's idle output CLKHB
       - stopped at 204.1 and 424.1 us
       - stopped at 216.2 and 256.2 us
       - 1.0029 after the 1 us ramp
     * - reltol 1e-3 and trtol 7, 2 ns edges
       - 0.9970 after the 1 us ramp, about 26 minutes a ramp
       - not run to its first read
       - 1.0029 after the 1 us ramp

  In fast mode at the set the runs at tt and ss_cold ended (0.9968 and 0.9956 at tt, 0.9968 and
  0.9934 at ss_cold), and ff_hot gave 1.0022 after the 1 us ramp; its 20 us ramp was not recorded.
  The probe library on the stopped tt run of the second row showed the first runaway at
  133.707 us, a CLK falling edge, on the CLK shifter's latch node (the drain of its M12 at -4.9 V),
  then its output CLKHB at -36 V and clkgen's master NOR stack (M9, M10) at 47 V at the next rising
  edge, 136.12 us; ngspice then named a core unit. The divider of long devices no longer runs away
  first, but the CLK shifter's latch still can in a low-power start-up from zero supplies. startup
  therefore keeps gear, reltol 1e-4 and trtol 7 in low power, with which every low-power run ended
  in the clean-clone CI run of fe67115 (about 47 minutes a run), and reads the ratio 30 us and
  150 us after the ramp as before (``startup-read`` in ``signoff/pending``); a run that the
  simulator stops prints no ratio. In that CI run the three fast-mode runs at reltol 1e-4 and
  trtol 7 did not end within their 60-minute time-out, with plain 2 ns CLK edges at 2 MHz and the
  divider of long devices. Fast mode now runs at the set, which the control block sets again after
  each ``reset``: its six ramps ended in about 10 minutes a run and gave 1.0034 and 0.9844 at tt,
  0.9866 and 0.9540 at ss_cold, 1.0042 and 1.0001 at ff_hot (``signoff sim signoff/martemp.toml
  startup --at speed=1``, 2026-12-27), against 1.0038, 0.9844, 0.9881, 0.956, 1.0043 and 1.0002 at
  reltol 1e-4 and trtol 7.
