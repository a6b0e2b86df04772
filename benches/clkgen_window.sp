clkgen phase windows and dead time behind lvlshift
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ

.param vdd=3.3 vddd=1.2 speed=1 duty=0.5
.param clock_period={speed > 0.5 ? 500n : 4u}
.param chopper_period={2*clock_period}
.param cycles=4
.param start={1u + 2*chopper_period}
.param stop={start + (cycles + 1.5)*chopper_period}
.csparam vdd={vdd}
.csparam cycles={cycles}
.csparam start={start}

.options method=gear reltol=1e-4

* supplies
vsupply VDD 0 {vdd}
vlogic VDDD 0 {vddd}

* chip clock, edges of 2 ns, 1 kohm source
vclock clock_source 0 pulse(0 {vddd} 200n 2n 2n {duty*clock_period - 2n} {clock_period})
rclock clock_source CLK 1k

* enable rises after 1 us, speed is static
venable enable_source 0 pwl(0 0 1u 0 1.002u {vddd})
renable enable_source EN 1k
vspeed speed_source 0 {speed*vddd}
rspeed speed_source SPEED 1k

x1 VDD VDDD 0 CLK CLKH CLKHB lvlshift
x2 VDD 0 CLKH ENH P1 P1B P2 P2B Q QB clkgen
x3 VDD VDDD 0 EN ENH ENHB lvlshift
x4 VDD VDDD 0 SPEED FASTH FASTHB lvlshift

* chopper switch gates and wiring, enable and speed fan-out
cp1 P1 0 0.2p
cp1b P1B 0 0.2p
cp2 P2 0 0.2p
cp2b P2B 0 0.2p
cq Q 0 0.1p
cqb QB 0 0.1p
cenable ENH 0 0.2p
cspeed FASTH 0 0.1p

.save v(P1) v(P2) i(vsupply)
* the step is capped at 5 ns because the kit MOS stopped with timestep too small
* at a 250 kHz clock edge without it
.tran 1n {stop} 0 5n

.control
set num_threads=1
run
let half = vdd/2
let failed = 0

* the first P1 rise after start-up opens the whole periods
let edge = -1
meas tran edge when v(P1)=$&half rise=1 td=$&start
if edge < 0
  let failed = 1
end
let first = edge
let origin = first - 1n

let p1_total = 0
let p2_total = 0
let dead = 1
let k = 1
while k <= cycles
  let next = k + 1
  let p1_rise = -1
  let p1_fall = -1
  let p2_rise = -1
  let p2_fall = -1
  let p1_next = -1
  meas tran p1_rise when v(P1)=$&half rise=$&k td=$&origin
  meas tran p1_fall when v(P1)=$&half fall=$&k td=$&origin
  meas tran p2_rise when v(P2)=$&half rise=$&k td=$&origin
  meas tran p2_fall when v(P2)=$&half fall=$&k td=$&origin
  meas tran p1_next when v(P1)=$&half rise=$&next td=$&origin
  if p1_rise < 0 | p1_fall < 0 | p2_rise < 0 | p2_fall < 0 | p1_next < 0
    let failed = 1
  end
  let p1_total = p1_total + p1_fall - p1_rise
  let p2_total = p2_total + p2_fall - p2_rise
  let gap_after_p1 = p2_rise - p1_fall
  let gap_after_p2 = p1_next - p2_fall
  if gap_after_p1 < dead
    let dead = gap_after_p1
  end
  if gap_after_p2 < dead
    let dead = gap_after_p2
  end
  let last = p1_next
  let k = k + 1
end

* edges out of order mean the phases overlap or a pulse was lost
if p1_rise > p1_fall | p2_rise > p2_fall | p1_fall > p2_rise
  let failed = 1
end

if failed > 0
  echo "clkgen_window: phase edges missing or out of order, no figures"
else
  meas tran supply avg i(vsupply) from=$&first to=$&last
  let window_ns = 1e9*(p1_total - p2_total)/cycles
  let dead_ns = 1e9*dead
  let period_ns = 1e9*(last - first)/cycles
  let idd_ua = -1e6*supply
  echo "window_ns = $&window_ns"
  echo "dead_ns = $&dead_ns"
  echo "period_ns = $&period_ns"
  echo "idd_ua = $&idd_ua"
end
.endc
.end
