Clocked transients stopping on the mismatch samples
===================================================

Symptom
-------
The chopped transients of chopofs stop with "timestep too small" on some mismatch samples. ngspice
names Q1 (xptat.xq1[1], the npn13G2 VBIC model with self-heating) as the trouble device, once the
amplifier's node instead. Every stop comes 0.6 ns into a rising CLK edge (the 2 ns ramp of the
clock source), for instance at 17.0006 us; the same run has passed tens of identical edges before.

Runs made, all at tt on the schematic with ``signoff sim signoff/martemp.toml chopofs``:

* Deck that wakes the sensor from power-down with CLK held low (35 us), then chops for 30 us, fast
  mode, 20 samples: 11 stopped, the first at 36.5 us; 9 ran to the end (samples 1, 2, 4, 5, 8,
  10, 11, 15 and 16).
* Deck that starts at the operating point (EN high from t = 0, see below), 3 samples each speed:
  fast sample 3 stopped at 17.0006 us; the other five ran to the end.
* The whole ``signoff run`` with the operating-point decks and the simulator options of the
  configuration: 38 of 120 chopofs runs and 11 of 60 ripple runs stopped, most of them at ff_hot,
  and so did the ff_hot runs of wake and function after the EN edge and the fast-mode startup run
  at tt on both supply ramps.
* The first clean-clone CI run with the new row chop_window: 1 of its 12 runs of lvlshift and clkgen
  alone (ff_hot, fast, 55 % duty) stopped at the CLK pin node 1.7 us in, so the same stop also
  happens with no bipolar device in the deck; the row is listed in ``signoff/pending``.
* The same fast sample 1 at three tolerance settings (run by hand on the deck that signoff wrote):
  reltol 1e-3 with trtol 7 stopped at the second clock edge (4.5006 us); reltol 1e-4 and 1e-5 ran.

Tried in earlier sessions on one failing fast sample: a 1 ns maximum step, trapezoidal
integration, reltol 1e-3, and 1 fF or 10 fF from every node to ground (``cshunt``) each let that
sample run to its end; KLU, gmin 1e-10, maxord 2, tighter vntol and abstol, and Q1's self-heating
off did not. With 1 fF from every node to ground on all 20 samples of the wake-up deck, 11 still
stopped (the count above), so the outcome of a setting on one sample says little.

One of these settings stays for another reason. The whole signoff run without ``cshunt`` (after the
load-mirror change of chopamp) stopped wake-up runs in Q1 1.3 ns into the EN edge: function at tt
gave no value in either speed, and 3 of 6 function runs, 3 of 6 wake runs and the fast idd run
stopped (the first of each at 5.0013 us, or 10.0013 us for idd, where EN rises at 5 us and 10 us
in those decks). The kit's notes say that the
model's self-heating stalls at zero current, which is Q1's state in power-down. With 1 fF from every
node to ground the same function run at tt passed in both speeds (-0.45 C and -0.44 C), so
``cshunt = 1e-15`` is in the configuration's simulator options. One femtofarad is small against the
estimated wire loads (20 fF and more on every net of the top level) and every designed capacitor.

Not used: turning Q1's self-heating off (``selft = 0``). The kit's thermal resistance for one
emitter is about 11.4 kK/W, and the operating point shows Q1 0.055 K above the die at tt, against
0.0007 K for each Q2 unit. The loop turns that difference into an output error of a few tenths of
a kelvin, so switching it off would hide a real error term of the sensor.

Cause
-----
Not established. The symptom matches two open reports on the kit's issue tracker, "Convergence
issues in transient simulation with switched HBT devices", where a switched
circuit with npn13G2 stops at clock transitions with the same message in the VBIC instance, and
"Transient simulation converges on one computer but not on another", where the
kit's maintainers advise switching self-heating off.

What was done
-------------
* chopofs and ripple begin at the sensor's operating point instead of a simulated wake-up: EN is
  high from t = 0 (``ten = 0`` in the transient fixture), so the run holds far fewer clock edges
  and no power-down transition. The frozen offset is the mean over the first chopper period, with
  CLK still low; the chopped offset is the mean over five periods after 20 (fast) or 6 (low power)
  periods of settling, from the per-period means of sample 1 (within 1 uV after 18 and 2 periods).
* A stopped run gives no figure, so a row with one is not measured and stands in
  ``signoff/pending`` with this reason and the figures of the samples that ran.
* The fault is open until the kit's model or the simulator changes, or until the chopofs bench is
  rebuilt around a reduced core.
