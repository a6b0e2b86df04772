# Design failures in clkgen and lvlshift

## The cell as built

clkgen divides CLKH (CLK after its level shifter) by two and turns the result into the chopper phases: P1, P1B, P2 and P2B for the input chopper and Q, QB for the output chopper. Every transistor is sg13_hv on VDD.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| CLKH | in | CLK after lvlshift, 2 MHz (SPEED = 1) or 250 kHz (SPEED = 0) |
| ENH | in | EN after lvlshift, low holds the cell static |
| P1, P1B, P2, P2B | out | input chopper phases, 0.2 pF each |
| Q, QB | out | output chopper phase, 0.1 pF each |

The divider is a master-slave toggle flip-flop with local non-overlapping clocks.

* A NAND of CLKH and ENH, followed by two inverters, gives `clock` and `clock_bar` with restored edges. While ENH is low `clock` stays low.
* Two cross-coupled NOR gates make `master_phase` (NOR of `clock` and `slave_late`) and `slave_phase` (NOR of `clock_bar` and `master_late`). Each phase passes two inverters, whose outputs are the complement for the transmission gates and the delayed copy fed back to the other NOR. A phase can only rise once the other one has fallen and passed both inverters, so the master and slave gates are never open together, however slow the CLKH edge.
* The master is open while CLKH is low and the slave while CLKH is high, so `data` toggles on the rising CLKH edge only. The chopper period is exactly two CLK periods, and neither the CLK duty cycle nor the timing of the falling CLK edge reaches the phase windows.
* Each latch holds its state with a clocked inverter (0.5 um / 1 um), which is off while the latch's input gate is on.
* The output stage of each latch is a NAND with ENH.

In power-down (ENH low) the clock stays low, so the master is open and the slave holds. Both NANDs force their outputs high, so `data`, `master_in` and `slave_in` are all low, and every node agrees with its own latch. The release of ENH therefore changes no node. The first rising CLKH edge after the release toggles `data`. If ENH rises while CLKH is high, the NAND gives a clean rising clock edge and the flip-flop toggles at once. With `data` low, P1 and Q are held high and P2 low, as in the first circuit.

The phase logic after the flip-flop is unchanged from the first circuit. `phase` feeds a delay cell of two equal RC stages (rppd 0.5 um x 60 um, cap_cmim 8.2 um x 8.2 um) and two gates that open P1 and P2 only when `phase` and its delayed copy agree. Both dead times come from the same cell. Q and QB follow the delayed phase.

The divider (M1 to M46) and the two gates after the delay cell (M61 to M68) have ten times the channel length of their first sizes (4 um PMOS, 4.5 um NMOS, 10 um for the keepers), so that a plain CLK edge of 1 to 10 ns no longer switches them inside one simulator step; the delay cell's resistors went from 115 to 60 um to keep the dead time. With them the chopper phases run in a user's deck with a plain PULSE CLK (design note "Clocked transients stopping in the simulator", section "A divider that takes plain clock edges"). They cost about 7 uA more at 2 MHz, and Q now leads P1 and P2 by 3.4 to 4.3 ns. The table below is of the cell of minimum length; with the long devices the 36 runs gave windows of 0.60 to 0.64 ns at tt, 0.85 to 0.88 ns at ss_cold and 0.57 to 0.62 ns at ff_hot, period errors within 0.013 ns and dead times of 13.5 to 16.8 ns (`signoff sim signoff/martemp.toml clkgen --corner C -j 2`, 2026-12-27).

## Results over the legal CLK

Testbench `benches/clkgen_window.sp` (signoff bench `clkgen`) holds lvlshift for CLK and EN and clkgen, loaded by the chopper switch gates. The supplies rise from zero in 100 ns with EN low, so the cells power up into power-down. CLK starts at 200 ns, EN rises in the middle of the third CLK high phase, and the figures are taken over four whole chopper periods after three periods of settling. The period error is the largest deviation of any single P1, P2 or Q period from twice the CLK period, which is measured on the source. A run that stops early, loses an edge or puts the phases out of order prints no figure.

The table lists the 36 runs of `signoff sim signoff/martemp.toml clkgen --corner CORNER --at speed=1,0 --at duty=0.4,0.6 --at edge=1e-9,5e-9,10e-9` on the schematic. The current is that of clkgen alone, including its 1 pF of switch gate load.

| corner | SPEED | duty | edge (ns) | window (ns) | period (ns) | period error (ns) | dead time (ns) | clkgen current (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.4 | 1 | 0.42 | 1000.00 | 0.000 | 15.2 to 15.7 | 6.93 |
| tt | 1 | 0.4 | 5 | 0.42 | 1000.00 | -0.000 | 15.2 to 15.7 | 6.92 |
| tt | 1 | 0.4 | 10 | 0.41 | 1000.00 | 0.001 | 15.2 to 15.7 | 6.92 |
| tt | 1 | 0.6 | 1 | 0.42 | 1000.00 | 0.000 | 15.2 to 15.7 | 6.93 |
| tt | 1 | 0.6 | 5 | 0.42 | 1000.00 | -0.000 | 15.2 to 15.7 | 6.92 |
| tt | 1 | 0.6 | 10 | 0.41 | 1000.00 | 0.002 | 15.2 to 15.7 | 6.92 |
| tt | 0 | 0.4 | 1 | 0.42 | 8000.00 | -0.000 | 15.2 to 15.7 | 0.87 |
| tt | 0 | 0.4 | 5 | 0.41 | 8000.00 | 0.000 | 15.2 to 15.7 | 0.87 |
| tt | 0 | 0.4 | 10 | 0.42 | 8000.00 | 0.000 | 15.2 to 15.7 | 0.87 |
| tt | 0 | 0.6 | 1 | 0.42 | 8000.00 | -0.000 | 15.2 to 15.7 | 0.87 |
| tt | 0 | 0.6 | 5 | 0.42 | 8000.00 | 0.000 | 15.2 to 15.7 | 0.87 |
| tt | 0 | 0.6 | 10 | 0.42 | 8000.00 | 0.000 | 15.2 to 15.7 | 0.87 |
| ss_cold | 1 | 0.4 | 1 | 0.45 | 1000.00 | -0.000 | 17.2 to 17.7 | 5.99 |
| ss_cold | 1 | 0.4 | 5 | 0.44 | 1000.00 | -0.003 | 17.2 to 17.7 | 5.99 |
| ss_cold | 1 | 0.4 | 10 | 0.44 | 1000.00 | -0.014 | 17.2 to 17.7 | 5.99 |
| ss_cold | 1 | 0.6 | 1 | 0.45 | 1000.00 | -0.000 | 17.2 to 17.7 | 5.99 |
| ss_cold | 1 | 0.6 | 5 | 0.44 | 1000.00 | 0.002 | 17.2 to 17.7 | 5.99 |
| ss_cold | 1 | 0.6 | 10 | 0.44 | 1000.00 | 0.008 | 17.2 to 17.7 | 5.99 |
| ss_cold | 0 | 0.4 | 1 | 0.45 | 8000.00 | -0.000 | 17.2 to 17.7 | 0.75 |
| ss_cold | 0 | 0.4 | 5 | 0.45 | 8000.00 | 0.010 | 17.2 to 17.7 | 0.75 |
| ss_cold | 0 | 0.4 | 10 | 0.45 | 8000.00 | -0.000 | 17.2 to 17.7 | 0.75 |
| ss_cold | 0 | 0.6 | 1 | 0.45 | 8000.00 | -0.000 | 17.2 to 17.7 | 0.75 |
| ss_cold | 0 | 0.6 | 5 | 0.45 | 8000.00 | 0.000 | 17.2 to 17.7 | 0.75 |
| ss_cold | 0 | 0.6 | 10 | 0.45 | 8000.00 | -0.010 | 17.2 to 17.7 | 0.75 |
| ff_hot | 1 | 0.4 | 1 | 0.45 | 1000.00 | -0.000 | 13.5 to 14.0 | 7.95 |
| ff_hot | 1 | 0.4 | 5 | 0.45 | 1000.00 | -0.004 | 13.5 to 14.0 | 7.95 |
| ff_hot | 1 | 0.4 | 10 | 0.46 | 1000.00 | 0.000 | 13.5 to 14.0 | 7.95 |
| ff_hot | 1 | 0.6 | 1 | 0.45 | 1000.00 | -0.000 | 13.5 to 14.0 | 7.95 |
| ff_hot | 1 | 0.6 | 5 | 0.45 | 1000.00 | -0.009 | 13.5 to 14.0 | 7.95 |
| ff_hot | 1 | 0.6 | 10 | 0.46 | 1000.00 | 0.000 | 13.5 to 14.0 | 7.95 |
| ff_hot | 0 | 0.4 | 1 | 0.45 | 8000.00 | -0.000 | 13.5 to 14.0 | 1.00 |
| ff_hot | 0 | 0.4 | 5 | 0.45 | 8000.00 | -0.000 | 13.5 to 14.0 | 1.00 |
| ff_hot | 0 | 0.4 | 10 | 0.46 | 8000.00 | 0.000 | 13.5 to 14.0 | 1.00 |
| ff_hot | 0 | 0.6 | 1 | 0.45 | 8000.00 | -0.000 | 13.5 to 14.0 | 1.00 |
| ff_hot | 0 | 0.6 | 5 | 0.46 | 8000.00 | -0.000 | 13.5 to 14.0 | 1.00 |
| ff_hot | 0 | 0.6 | 10 | 0.46 | 8000.00 | 0.000 | 13.5 to 14.0 | 1.00 |

Every run ended. The window difference is 0.41 to 0.46 ns against the 2 ns limit, and every single period equals twice the CLK period within 0.02 ns. The dead time is 13.5 to 17.7 ns. The window difference does not move with the CLK duty cycle or edge, because only the rising CLKH edge reaches the divider. The remaining 0.41 to 0.46 ns is a fixed offset of the cell (the first circuit gave 0.32 to 0.36 ns) and was not traced further.

At 2 MHz and tt, clkgen draws 6.93 uA from VDD, of which about 3.3 uA charges the 1 pF of switch gates (1 pF x 3.3 V x 1 MHz). The first circuit's cell drew 6.25 uA in the same testbench, so the clock buffer and non-overlap gates cost 0.68 uA. At 250 kHz clkgen draws 0.87 uA. The two level shifters draw 1.25 uA from VDD at 2 MHz and 0.19 uA at 250 kHz.

## Supply ends and crossings

These runs used SPEED = 1 and 0 with 40 % duty and 10 ns edges, the slowest legal edge. The first two rows are `--corner tt --at vdd=3.0,3.6`, the third is ff_hot with `--at vdd=3.0 --at vddd=1.08` (fast and hot at low supply), and the fourth is ss_cold, which is at 3.0 V already, with `--at vddd=1.32`. All are on the schematic and every run ended.

| run | window (ns), 2 MHz / 250 kHz | period error (ns) | dead time (ns) | clkgen current at 2 MHz (uA) |
|---|---|---|---|---|
| tt, VDD 3.0 V | 0.46 / 0.46 | 0.000 / 0.000 | 15.8 to 16.3 | 6.10 |
| tt, VDD 3.6 V | 0.38 / 0.38 | 0.003 / 0.010 | 14.8 to 15.2 | 7.79 |
| ff_hot, VDD 3.0 V, VDDD 1.08 V | 0.53 / 0.53 | -0.001 / 0.000 | 14.5 to 15.2 | 6.26 |
| ss_cold, VDD 3.0 V, VDDD 1.32 V | 0.43 / 0.43 | 0.003 / 0.010 | 17.2 to 17.7 | 5.99 |

The ff_hot case that stopped in the first testbench (fast, 2 ns edges, 45 % and 55 % duty) ran to the end in this one, with a window difference of 0.45 ns.

## Divider that never started, or followed CLK

The first circuit clocked a master-slave pair of transmission-gate latches from `clock_bar`, the NAND of CLKH and ENH, and `clock`, one inverter later. After an EN rise with CLK running, the whole-sensor testbenches showed P1 and Q staying low and P2 pulsing at the CLK rate, and with EN high from the start and 5 ns CLK edges P1 and Q followed CLK.

In this testbench, in an earlier state with the supplies on from t = 0, the first circuit's cell divided correctly in every case that was run: tt with 1 ns and 5 ns edges and EN rising at ten phases of CLK, EN high from the start, ENH loaded with 2 pF, and ss_cold and ff_hot with 5 ns and 10 ns edges (all fast mode, 40 % duty). The testbench therefore does not reproduce the failure itself. It does catch it if it happens: a copy of the new cell whose phase buffer follows the clock instead of the divider gives `period_error_ns` = -500 ns and `window_ns` = -97.7 ns, and a copy whose phase never moves prints no figure.

The weak points that the review named are in the first circuit all the same. Its master and slave were opened by complementary signals one inverter apart, so for part of every edge both transmission gates conducted. Its keepers were transmission gates that fought the input gate during the same overlap. Nothing in the cell kept a gap between the two latches, so a slower edge or a weaker inverter could let the state race through.

The flip-flop was rebuilt as described above, with the clock restored by two inverters, local non-overlapping phases for the two latches, clocked keepers that never fight an open input gate, and a power-down state in which every latch node is consistent. The phase logic and delay cell were kept.

## Transient stop at a slow input edge

One ff_hot run of the first chop_window testbench (fast, 55 % duty, 2 ns edges) stopped with "timestep too small" at node CLK 1.7 us in, with MOS devices only. In the new testbench the same stop appeared with the plain PWL and PULSE ramps of CLK and EN, mostly with 5 ns edges: at tt, 10 of 12 copies of one deck with the clock shifted by steps of 0.37 ns stopped.

Every stop came on a rising edge of CLK or EN, 0.5 to 2 ns into the ramp, with the pin at 0.35 to 0.45 V, where the lv input inverter of lvlshift starts to switch. The last accepted points show the time step doubling along the ramp (0.11, 0.19, 0.38 and 0.75 ns). The step that failed followed a 0.75 ns step, and inside it the inverter output, the hv latch of the shifter and CLKH all switch. With ngspice's debug output on, the convergence test reported nan at node CLK, and after the stop the device state held nan in every capacitor. Every retry then failed, down to a step of 6e-21 s. The node that ngspice names (CLK, EN or the inverter output `x1.inverted`) is most likely only the first node that fails the convergence test, not the origin.

These were run to find the cause, at tt with 5 ns edges on 12 copies of the deck with the clock shifted in 0.37 ns steps, unless noted:

| change (diagnostic copies only) | stopped |
|---|---|
| none | 10 of 12 |
| lvlshift input inverters as hv devices | 0 of 12 |
| lvlshift input inverters at L = 0.5 um | 0 of 12 at tt, 1 of 12 at ss_cold |
| clock edges drawn as four straight pieces | 0 of 12 |
| lvlshift alone or both shifters, one deck of 100 clock edges each | none |

So the stop needs the lv input stage and a time step that has grown to the size of the edge. It depends on the step history, so the shifter alone, with no load, ran 100 edges without a stop, and any small change to the deck moves or hides a single stop. Runs with the gate-current and GIDL switches of the lv model turned off in a copy of the library gave bit-identical results, so the copy was evidently not used and those terms remain untested. The term that produces the nan was not found.

With only the CLK edges split, one ss_cold run (250 kHz, 60 % duty, 5 ns edges) stopped in the same way 1.8 ns into the EN edge, at node EN. The testbench now draws every CLK and EN edge as four straight pieces of the same slope. The edge keeps its duration and slope, and the breakpoints restart the time step inside it, so the switching of the input inverter is always taken in short steps. This holds for every edge from 1 to 10 ns. The simulator options of the configuration are unchanged, and so is lvlshift. The other testbenches drive CLK with plain 2 ns ramps and can still meet this stop.

## Operating point that failed at the supply ends

With the supplies switched on at t = 0, ngspice had to solve the power-down state of both level shifters and clkgen from nothing. At tt with VDD at 3.0 V and at 3.6 V (10 ns edges, both speeds) dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point failed too (trouble at `x1.buffered`, the lv side of the shifter), and the four runs gave no figure. In some of the shifted tt decks it had needed source stepping before. The testbench now ramps VDD and VDDD from zero in 100 ns with EN low, so the operating point is the trivial all-zero one and the power-down state is reached by simulation. The same two tt decks then ran to the end.

## Dead time above 20 ns after the current was cut

The delay cell was first drawn with inverters of 1 um / 3 um and 0.2 pF capacitors, which gave a dead time of 14.8 ns (tt), 17.6 ns (ss_cold) and 12.4 ns (ff_hot). The inverters were then made small and long (0.4 um / 1.2 um at L = 1 um) and the capacitors halved with the resistors doubled, to cut the crowbar and charging current. The slower stages added their own delay, and the dead time rose to 20.5 ns at tt and 23.4 ns at ss_cold. The rppd resistors were shortened from 172 um to 115 um, which brought every corner back inside 10-20 ns.

## Level shifter tipping high during the VDD ramp

With VDDD absent and VDD ramped from 0 to 3.0 V in 2 us at ss_cold, OUT rose to 0.8 V while VDD was only 1.48 V, and OUTB stayed low. The detector needs two PMOS thresholds of headroom before it can pull its output up, and below that the symmetric latch tipped towards OUT high. The pull-up on the OUT-high side (M8) was made half as strong as its partner (L = 2 um against 1 um), so the latch powers up with OUT low before the detector takes over. OUT now stays below 0.25 V through the ramp at every corner, and the flip margin is unchanged because the weaker PMOS only makes one pull-down's job easier.
