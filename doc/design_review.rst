Design review
=============

The plan was reviewed before any circuit was designed, and a second review of the plan followed with
the first circuit. Each finding below was worked as a concrete case against the specification's limits.
The table gives the case, its severity, the fix taken in the circuit or the benches, and the run that
covers it. Runs named ``signoff sim BENCH`` are single benches at one corner; ``signoff run`` is the
whole configuration ``signoff/martemp.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - With INP on VA and INN on VB a rise of the core current lowers INP - INN, so the loop has
       positive feedback at DC.
     - Blocks every row
     - INP senses VB (the R1 side) and INN senses VA through the matching resistor. The pair
       transistor fed from INP drives the output node of the first stage in both phases.
     - loopstab prints ``dc_sign`` beside ``pm_deg``; the planted fault
       ``tests/faults/swapped_amp_inputs.patch`` is caught by ``make check-loop``, loopstab at tt in
       fast mode, whose state check finds the latched loop about 1 V off balance (mean VB - VAM
       999264 uV) and gives no phase margin; sensor
   * - DR2
     - P1 and P2 windows that differ by 10 ns with an 8 mV frozen offset leave 80 uV of residual
       offset at 1 MHz.
     - Blocks chop_offset
     - Both non-overlap delays come from one delay cell of two identical stages in clkgen, and a
       divide-by-two ahead of it makes each phase exactly half a chopper period (see 2-1).
     - chopofs prints ``window_ns`` with the residual offset, through the real lvlshift and clkgen
   * - DR3
     - Q2 leakage at 105 C, the rppd/rsil bow and the resistor corners move the error by up to
       6 K when the trim share is tuned on the first array.
     - Blocks slope and temp_error
     - The rppd share of R2 is tuned on the K1 = 81 array with the leakage in place, minimax over
       the three corners and -40, 27, 85 and 105 C: 16.986 mm of rsil and 28.3 um of rppd (5.8 %,
       design note "Trim share of R2 on the K1 = 81 array").
     - slope and terr at every corner
   * - DR4
     - The ripple estimate left out the triangle shape, and rhigh and cmim move the low-power filter
       corner to 20 kHz at ff_hot.
     - Degrades ripple margin
     - Low-power corner 9.3 kHz at tt and 15.5 kHz at ff_hot; frozen offset reported beside the
       residual.
     - ripple on 10 mismatch samples at every corner, both speeds
   * - DR5
     - VB sees 180 kohm and VA 4.3 kohm, so charge from the input chopper settles unequally.
     - Degrades chop_offset
     - rsil matching resistor RM of 12.9 mm (about 173 kohm at 27 C) in the VA path, in the ptat cell.
     - chopofs, which measures the offset inside the real core
   * - DR6
     - Chopped transients for temp_error would take most of an hour of CI.
     - Blocks CI time
     - terr, slope and psr are dc with the chopper held in each phase and the two solutions averaged.
     - CI time in the README
   * - DR7
     - The Miller capacitor holds about 3 V in power-down against 1.2 V in operation, which costs a
       slow slew at the low-power tail current.
     - Blocks wake_lp
     - Power-down pulls PG, the second-stage input and the first-stage diode node to VDD and opens
       the sources of the second stage and of the first-stage load, so the capacitor starts near 0 V
       instead of 3 V and no current flows.
     - sensor at every corner, low power
   * - DR8
     - With VDD up and VDDD absent the level-shifter latches tip at random.
     - Degrades power-down
     - Each lvlshift has a VDD-domain detector with VDDD at its gate that forces OUT low while VDDD is
       absent.
     - hbtv prints ``idd_novddd_ua`` in the VDD-first state
   * - DR9
     - READY could rise while VDD is absent.
     - Degrades READY
     - Not built yet: ctrl comes with the control logic. Listed in ``signoff/pending``.
     - pending
   * - DR10
     - ``.noise`` sees the chopper frozen, so the amplifier's flicker noise appears times G.
     - Degrades the noise row
     - Input pair and first-stage load of 300 um2 each, both inside the choppers (design note "Load
       mirror outside the output chopper"). The switched gate capacitance of the large pair then
       disturbed VB, which was fixed with 10 pF reservoir capacitors on both inputs (design note
       "Chopper input charge on VB").
     - noise (estimate)
   * - DR11
     - 0.5 C is 0.13 % of 1.89 V, so start-up and slew must leave the 40 us fast wake-up row room.
     - Degrades wake_fast margin
     - Fast loop crossover about 42 kHz, filter about 96 kHz.
     - sensor at every corner, fast

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 2-1
     - Chopper phases that copy the duty cycle of CLK make the windows differ by 20 ns at 49/51 %,
       which gives 80 uV of residual offset at 4 mV frozen offset.
     - Blocks chop_offset
     - clkgen divides CLKH by two, so CLK runs at 2 MHz (fast) or 250 kHz (low power) and each
       phase lasts one CLK period whatever its duty cycle.
     - Row chop_window of the project's configuration: lvlshift and clkgen with CLK at 45 % and 55 %
       duty, held to the 2 ns of DR2 at every corner: 0.32 to 0.36 ns on the schematic in the CI
       run, where one ff_hot run stopped in the simulator, so the row stands in
       ``signoff/pending``. chopofs also runs at 45 % duty and prints ``window_ns``.
   * - 2-2
     - terr averages two dc solutions, so the chopped residual of up to 60 uV (0.16 K) is not in the
       figure that is held to 5.0 C.
     - Degrades temp_error
     - terr adds the chop_offset limit (60 uV at the amplifier's input) through the loop gain to
       every sample, in the direction that makes its error larger (about 0.16 K), and prints it as
       ``residual_c``.
     - terr at every corner and temperature

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - FC1
     - clkgen's divide-by-two did not start after EN rose with CLK running, and followed CLK with
       slow edges, so the loop ran unchopped.
     - Blocks every clocked row
     - The divider is a master-slave flip-flop with its own non-overlapping latch phases from one
       buffered clock, and power-down leaves every latch node in agreement with its latch, so the
       release of EN changes no node (design note "Design failures in clkgen and lvlshift").
     - Rows chop_window and chop_period: 36 runs of lvlshift and clkgen, each woken by EN with CLK
       running, over CLK edges of 1, 5 and 10 ns and duty 40 and 60 % at every corner; sensor
       counts every P1 period of its final window and prints their mean
   * - FC2
     - A third of the clocked runs stopped with "timestep too small".
     - Blocks every transient row
     - The cause is one failed Newton attempt at a clock edge. ngspice's OSDI load starts the retry
       from the failed iterate, the iterations run away to megavolts in clkgen and PSP returns nan.
       clkgen's divider and its P1 and P2 gates have ten times their channel length, so a plain
       CLK edge no longer switches them inside one step, and CLK is one plain pulse with no pin
       load (R2.1). EN and SPEED edges are still four pieces into 50 fF of wiring. The
       self-heating of the units is off (under 50 nW a unit) (design note "Clocked transients
       stopping in the simulator", with its smallest deck and probe, ``make edge-runaway``).
     - Every configuration's whole run: in the clean-clone CI run of fe67115 every run ended but
       the three fast-mode startup runs at reltol 1e-4 and trtol 7, which passed their 60-minute
       time-out and now run at the transient option set. startup in low power runs at reltol 1e-4
       and trtol 7 (at the set its runs at tt stopped in the CLK shifter's latch). The dc benches
       take their states from a held-phase transient (R2.3), and ripple starts from its own
       held-phase transients; ``run-stops`` in ``signoff/pending`` holds what is open
   * - FC3
     - The chopped residual was a constant of the circuit (-252 uV at tt, fast).
     - Blocks chop_offset
     - The second stage is built like the load units, so the Miller node sits at the level of the
       diode node and the output chopper no longer pumps charge into it (design note "Output
       chopper between unequal drain levels"). Nominal residual under 10 uV at every corner. On
       the drawn chopamp, end dummies gated from the drains and clock tracks beside the drain
       tracks first gave 1 to 1.5 mV; the dummies are gone and the switch rows are shielded
       (design note "Drawn loop amplifier"). The spread over mismatch still misses the row at ff_hot in
       fast mode.
     - chopofs in both configurations; loop_residual; ``make coupling``
   * - FC4
     - K1 = 81 makes the benches of the first circuit take hours.
     - Costs CI
     - terr, slope and psr solve both phases in one load from node guesses that avoid gmin
       stepping where the direct solution converges; transient runs are shortened, cap their step
       per speed and use klu; chopofs holds chopamp alone and runs with trtol 15 (offset moved by
       at most 0.36 uV on five runs); hbtv runs at the transient fixture's tolerances (26 to about 5
       minutes a run, the same figures at the three corners). The run is still over the budget,
       which stands in ``signoff/pending``.
     - The README's core-minute table from the clean-clone CI
   * - FC5
     - The leaf schematics were grids of devices joined by net labels.
     - Degrades review
     - ptat and chopamp are drawn with wires, supplies at top and bottom and signal left to right,
       each typed by a script beside it (``ptat_sch.py``, ``chopamp_sch.py``); the redraw left the
       sorted device lines unchanged. clkgen is still a label grid, typed by ``clkgen_sch.py``.
     - The schematic pictures in the README
   * - FC6
     - Fast-mode wake-up overshoots past 2 V before it settles.
     - Degrades wake_fast margin
     - Still open: PG and the Miller capacitor are not yet preset near their operating values.
       The wake deck at ss_cold in fast mode, run with the core's nodes saved, shows why: for about
       0.7 us after EN the amplifier has no bias (PB stays at VDD until the core's current reaches
       the bias block), while its second stage, whose input NO the power-down preset holds at VDD,
       pulls PG to 1.0 V against 1.65 V settled; VPTAT then peaks at 2.75 V, undershoots to 0.96 V
       and approaches its final value with a time constant of about 8 us. A preset has to act
       inside chopamp (the level of NO), which is drawn. In low power at ss_cold the undershoot
       fired the start-up kick again and the loop never settled; the start-up circuit now senses the
       core's current (design note "Start-up kick firing again in low power at ss_cold").
     - sensor at every corner; ``signoff/pending``
   * - RV1
     - terr alone would take about 94 core-minutes.
     - Costs CI
     - terr holds each phase in one transient of the analog core (600 us a phase in fast mode)
       and takes the state at the end of each hold, 12.7 s a run on average (76 core-minutes for
       its 360 runs, design note "Operating points of the dc benches").
     - The README's core-minute table
   * - RV2
     - chopofs on chopamp alone cannot see a residual that returns through the core.
     - Blocks temp_error while CI passes
     - Project row loop_residual: VB - VAM of the whole sensor over whole chopper periods, nominal
       circuit, every corner and speed, held to 60 uV. The ripple measurement removes the trend
       line, tested with a sine on a ramp.
     - loop_residual; ``tests/test_ripple.py``
   * - RV3
     - No run drove CLK at the ends of its legal range.
     - Blocks chop_offset on silicon
     - As FC1.
     - chop_window and chop_period
   * - RV4
     - READY would rise before VOUT has settled.
     - Degrades READY
     - Not built yet: ctrl comes with the control logic.
     - ``signoff/pending``
   * - RV5
     - A dummy ring of 112 npn13G2 at zero current would cost about 23 core-minutes.
     - Costs CI, risks stopped runs
     - The ring dummies are the kit cell with emitter and base erased, so they extract as no
       device (design note "Drawn ptat core").
     - ptat's LVS (769 devices) and its extraction (729 npn13G2)

Review of release 0.2 in progress
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R2.1
     - A user's deck with a plain PULSE CLK (10 ns edges, 40 % duty, tt, 3.6 V) stops ngspice at
       the first CLK edge after EN, and each bench chose its own tolerances.
     - Blocks the user's own simulation
     - The runaway started in clkgen, at its input NAND and the flip-flop's stack nodes. Its
       divider (M1 to M46) and its P1 and P2 gates (M61 to M68) now have ten times their channel
       length and the delay cell's rppd 60 um in place of 115 um, which ends every plain-edge run
       of the small deck and keeps chop_window (design note "Clocked transients stopping in the
       simulator", section "A divider that takes plain clock edges"). Every bench drives CLK as
       one plain PULSE with no pin load. sensor, ripple, hbtv and chopofs run at one set of
       options, ``benches/tran_options.spice``, the first line of the README's section "Simulating
       martemp in a deck", and so does startup in fast mode. clkgen keeps reltol 1e-4 for the
       precision of its edge times, and startup in low power keeps reltol 1e-4 and trtol 7,
       because at the set its low-power runs at tt stopped in the CLK shifter's latch (same note, section "One set of options"; ``option-set`` in
       ``signoff/pending``).
     - sensor, ripple, hbtv and chopofs at every corner with a plain PULSE CLK; ``option-set`` in
       ``signoff/pending``
   * - R2.2
     - The drawn chopamp gives 198 uV of chopped residual at ff_hot in fast mode: the output
       chopper swaps drains whose levels only matching makes equal.
     - Blocks chop_offset
     - Not built in this release: the output chopper moves to the sources of a cascode in a folded
       first stage, and the layout is drawn again, after release 0.3. chop_offset stays in
       ``signoff/pending`` with its figures.
     - chopofs in both configurations; loop_residual
   * - R2.3
     - One npn13G2 unit has no direct Newton solution over much of its range, so terr, ripple and
       the loop residual had runs without a state.
     - Blocks temp_error, ripple and loop_residual
     - No dc bench takes a Newton solution. Each holds phase 1 and then phase 2 in one transient
       of the analog core, started with ``uic`` from the node guesses (600 us a phase in fast mode,
       2 ms in low power), and takes the state at the end of each hold; the small-signal benches
       repeat phase 1 as ngspice's transient op in 1 us steps. Ripple settles both held phases in
       transients of its own and starts the chopped run at their mean (design notes "Operating
       points of the dc benches" and "Clocked transients stopping in the simulator").
     - terr (all 360 runs print), slope, psr, loopstab, bufstab, noise; dcsettle (2 ms a phase)
       against terr on 24 runs; ripple and sensor at every corner
   * - R2.4
     - function, wake and idd ran the same EN-rise transient three times.
     - Costs CI
     - One bench, ``sensor``, wakes the sensor once for each corner and speed and prints the
       settled error, the wake-up time, the supply current and the loop residual from one record.
     - sensor at every corner; the README's core-minute table
   * - R2.5
     - wake_fast is 45.7 us at ss_cold, and startup read low power 150 us after the ramp, before
       the loop can have settled at ss_cold.
     - Blocks wake_fast and startup
     - Not built in this release. Read after the wake-up limit, one low-power startup run with
       its two ramps took 63.5 minutes at tt (ratio 0.997) at reltol 1e-4 and trtol 7, the tt
       low-power runs stopped at the sensor's options, and reltol 1e-3 with trtol 7 took about 26 minutes
       a ramp (design note "Clocked transients stopping in the simulator", section "One set of
       options"), so startup still reads 150 us after the ramp (``startup-read`` in
       ``signoff/pending``). The preset of PG and the Miller capacitor (FC6)
       is not built either, so wake_fast stays in ``signoff/pending``.
     - ``signoff/pending``; startup and sensor at every corner
   * - R2.6
     - chopamp's own configuration ran its amplifier behind the schematic lvlshift, clkgen and
       bias, so the row could only be judged as schematic.
     - Blocks chopamp's sign-off
     - ``signoff/chopamp.toml`` lists chopamp alone. Its chopofs deck,
       ``benches/chopofs_alone.sp``, drives the phases, enables and PB from the bench with the
       edges, dead times, levels and bias current read from martemp's chopofs at each corner, and
       starts at the average chopped state (design note "Drawn loop amplifier", section "Offset
       bench of the amplifier alone").
     - chopofs in ``signoff/chopamp.toml``
   * - R2.7
     - The benches summed to about 555 core-minutes at the lock's run counts.
     - Costs CI
     - A cost table of runs and timed minutes a run decides options, record lengths and the dc
       method (README, "CI cost").
     - The README's core-minute table; ``ci-budget`` in ``signoff/pending`` while it exceeds 240
   * - R2.8
     - Read like function, the residual window opened before the ss_cold fast wake-up had ended.
     - Blocks loop_residual
     - The sensor bench reads its figures over the last eight chopper periods, and
       ``meas/sensor.py`` prints none unless that window opens four loop time constants (2.5 us
       fast, 6.5 us low power) after the wake-up measured in the same record; a residual whose two
       half-windows differ by more than 5 uV is held back.
     - sensor at every corner; ``tests/test_sensor.py``
   * - R2.9
     - The 10 mV balance check passed ringing states 5 to 41 C off.
     - Blocks temp_error, risks false passes
     - Every dc bench and ripple check the mean of VB - VAM over the two held phases against
       20 uV, and the dc benches also check that VOUT moves by less than 5 uV over the last fifth
       of each hold; a run that fails prints an error line and no figure. The small-signal
       benches check their own operating point against phase 1 of the transient within 10 uV.
     - terr, slope, psr, loopstab, bufstab, noise and ripple at every corner; supply_shift
       0.0128 C worst where the 1 ms fallback had given 0.105 C
   * - R2.10
     - A folded first stage with the output chopper at the cascode sources would leave the load
       mirror outside both choppers.
     - Blocks chop_offset after R2.2
     - Belongs to the redesign of R2.2, not built in this release.
     - chopofs in both configurations, once R2.2 is built
   * - R2.11
     - A plain-edge bench of lvlshift and clkgen alone never wakes the array or the start-up
       circuit.
     - Blocks the user's own simulation
     - The sensor bench wakes the whole sensor with CLK a plain PULSE at 1 ns edges and 60 % duty
       in fast mode and 10 ns edges and 40 % duty in low power, through 1 kohm with no pin load,
       at every corner, under the options of the README's simulation section. With the divider of
       long devices (R2.1) the chopper divides at ss_cold in low power too.
     - sensor at every corner
   * - R2.12
     - ``make run`` on a fresh clone stopped for want of the ptat extraction.
     - Blocks a newcomer
     - ``make run`` depends on the netlists, the layout and the extraction, and runs the sensor
       bench at tt in both speeds.
     - ``make run`` on a fresh clone
   * - R2.13
     - Voltage injection alone read 63.7 deg; the loop had 37.4 deg (ff_hot, fast).
     - Blocks loop_pm
     - Both injections combined; second stage doubled, 12 uA fast (design note "Loop phase
       margin read from a voltage ratio").
     - loopstab at every corner
