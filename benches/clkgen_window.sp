clkgen phase windows, chopper period and dead time, woken by EN with CLK running
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ

.param vdd=3.3 vddd=1.2 speed=1 duty=0.5 edge=2n
.param clock_period={speed > 0.5 ? 500n : 4u}
.param chopper_period={2*clock_period}
.param clock_delay=200n
.param cycles=4

* EN rises in the middle of a CLK high phase, the chopper gets three periods to settle
.param wake={clock_delay + 2.25*clock_period}
.param start={wake + 3*chopper_period}
.param stop={start + (cycles + 1.5)*chopper_period}
.csparam vdd={vdd}
.csparam cycles={cycles}
.csparam start={start}
.csparam vddd={vddd}
.csparam run_end={stop}

* Gear with reltol 1e-4 and ngspice's own trtol 7, tighter than the transient options of the other
* clocked benches: the figures are sub-nanosecond differences of edge times, and at those options
* (reltol 1e-3, trtol 40) the window read 6.7 ns against 0.64 ns at tt, fast, 1 ns edges; reltol
* 1e-3 with trtol 7 moved windows by up to 0.5 ns and stopped one run of 36 (design note "Clocked
* transients stopping in the simulator", section "One set of options")
.options method=gear reltol=1e-4

* supplies from zero, clkgen on a source of its own
* the cells power up into power-down, because an operating point solved from nothing failed at tt
* with VDD at 3.0 V and 3.6 V (gmin and source stepping both gave up)
vsupply VDD 0 pwl(0 0 100n {vdd})
vclkgen VDDCLK 0 pwl(0 0 100n {vdd})
vlogic VDDD 0 pwl(0 0 100n {vddd})

* chip clock and enable through 1 kohm, the clock a plain pulse; the enable edge in four straight
* pieces of one slope, whose breakpoints restart the time step inside the edge
vclock clock_source 0 pulse(0 {vddd} {clock_delay} {edge} {edge} {duty*clock_period - edge} {clock_period})
rclock clock_source CLK 1k
venable enable_source 0 pwl(0 0 {wake} 0 {wake + edge/4} {vddd/4} {wake + edge/2} {vddd/2}
+ {wake + 3*edge/4} {3*vddd/4} {wake + edge} {vddd})
renable enable_source EN 1k

x1 VDD VDDD 0 CLK CLKH CLKHB lvlshift
x2 VDDCLK 0 CLKH ENH P1 P1B P2 P2B Q QB clkgen
x3 VDD VDDD 0 EN ENH ENHB lvlshift

* pin loads, CLKH wire load of the top level
cpin_clock CLK 0 20f
cpin_enable EN 0 20f
cw_clkh CLKH 0 20f

* chopper switch gates and enable fan-out
cp1 P1 0 0.2p
cp1b P1B 0 0.2p
cp2 P2 0 0.2p
cp2b P2B 0 0.2p
cq Q 0 0.1p
cqb QB 0 0.1p
cenable ENH 0 0.2p

.save v(clock_source) v(P1) v(P2) v(Q) i(vsupply) i(vclkgen)
.tran 1n {stop} 0 5n

.control
set num_threads=1
run
let half = vdd/2
let clock_half = vddd/2
let order = 0
let missing = 0

* a run that stopped early or lost an edge prints no figure
let reached = time[length(time) - 1]
if reached < 0.999*run_end
  let missing = 1
end

* chip clock period over the same stretch, taken from the source
let clock_start = -1
let clock_end = -1
let clock_count = 2*cycles + 1
meas tran clock_start when v(clock_source)=$&clock_half rise=1 td=$&start
meas tran clock_end when v(clock_source)=$&clock_half rise=$&clock_count td=$&start
if clock_start < 0 | clock_end < 0
  let missing = 1
end
let target = (clock_end - clock_start)/cycles

* whole periods from the first P1 rise after the settling time
let first = -1
meas tran first when v(P1)=$&half rise=1 td=$&start
let origin = first - 1n

let p1_total = 0
let p2_total = 0
let dead = 1
let dead_max = 0
let error = 0
let k = 1
while k <= cycles
  let next = k + 1
  let p1_rise = -1
  let p1_fall = -1
  let p2_rise = -1
  let p2_fall = -1
  let p1_next = -1
  let p2_next = -1
  let q_rise = -1
  let q_next = -1
  meas tran p1_rise when v(P1)=$&half rise=$&k td=$&origin
  meas tran p1_fall when v(P1)=$&half fall=$&k td=$&origin
  meas tran p2_rise when v(P2)=$&half rise=$&k td=$&origin
  meas tran p2_fall when v(P2)=$&half fall=$&k td=$&origin
  meas tran p1_next when v(P1)=$&half rise=$&next td=$&origin
  meas tran p2_next when v(P2)=$&half rise=$&next td=$&origin
  meas tran q_rise when v(Q)=$&half rise=$&k td=$&origin
  meas tran q_next when v(Q)=$&half rise=$&next td=$&origin

  if first < 0 | p1_rise < 0 | p1_fall < 0 | p2_rise < 0 | p2_fall < 0 | p1_next < 0 | p2_next < 0 | q_rise < 0 | q_next < 0
    let missing = 1
  end

  * phases in order: P1 high, gap, P2 high, gap, next P1
  if p1_fall <= p1_rise | p2_rise <= p1_fall | p2_fall <= p2_rise | p1_next <= p2_fall
    let order = 1
  end

  let p1_total = p1_total + p1_fall - p1_rise
  let p2_total = p2_total + p2_fall - p2_rise

  let gaps = vector(2)
  let gaps[0] = p2_rise - p1_fall
  let gaps[1] = p1_next - p2_fall
  if vecmin(gaps) < dead
    let dead = vecmin(gaps)
  end
  if vecmax(gaps) > dead_max
    let dead_max = vecmax(gaps)
  end

  * every P1, P2 and Q period counts, so a lost or extra pulse shows
  let periods = vector(3)
  let periods[0] = p1_next - p1_rise - target
  let periods[1] = p2_next - p2_rise - target
  let periods[2] = q_next - q_rise - target
  if abs(vecmax(periods)) > abs(error)
    let error = vecmax(periods)
  end
  if abs(vecmin(periods)) > abs(error)
    let error = vecmin(periods)
  end

  let last = p1_next
  let k = k + 1
end

if missing > 0
  echo "clkgen_window: run cut short or phase edges missing, no figures"
else
  if order > 0
    echo "clkgen_window: P1 and P2 out of order or overlapping, no figures"
  else
    meas tran shifters avg i(vsupply) from=$&first to=$&last
    meas tran supply_clkgen avg i(vclkgen) from=$&first to=$&last
    let window_ns = 1e9*(p1_total - p2_total)/cycles
    let period_ns = 1e9*(last - first)/cycles
    let period_error_ns = 1e9*error
    let dead_ns = 1e9*dead
    let dead_max_ns = 1e9*dead_max
    let lvlshift_ua = -1e6*shifters
    let clkgen_ua = -1e6*supply_clkgen
    echo "window_ns = $&window_ns"
    echo "period_ns = $&period_ns"
    echo "period_error_ns = $&period_error_ns"
    echo "dead_ns = $&dead_ns"
    echo "dead_max_ns = $&dead_max_ns"
    echo "lvlshift_ua = $&lvlshift_ua"
    echo "clkgen_ua = $&clkgen_ua"
  end
end
.endc
.end
