chopamp input offset behind its own lvlshift, clkgen and bias, chopper frozen and running
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/chopamp.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/clkgen.spice
.include ../build/xschem/lvlshift.spice

.param vdd=3.3 vddd=1.2 speed=1 duty=0.45
.param clock_period={speed > 0.5 ? 500n : 4u}
.param chopper_period={2*clock_period}

* VA and VB of the core at 27 C with K1 = 81, falling like a VBE
.param vcm=0.597 vcm_tc=-1.65m
* ptat's bias leg into IBIAS, nearly flat over temperature because R1 is rsil
.param ibias=0.75u
* servo gain from OUT to the INP source: 0.03 settles over 50 chopper periods, 1 rings
.param beta=0.3

* frozen, settling and measured chopper periods; with beta = 0.3 the error of the per-period mean
* falls tenfold in about 6 periods fast and 1.2 periods in low power, so a 2 mV frozen offset
* leaves at most about 2 uV after the settling periods (2 uV fast, far less in low power)
.param frozen=2
.param settle={speed > 0.5 ? 18 : 5}
.param measured=4
.param clock_start={frozen*chopper_period}
.param window_start={clock_start + settle*chopper_period}
.param stop={window_start + measured*chopper_period}
.csparam clock_start={clock_start}
.csparam window_start={window_start}
.csparam stop={stop}
.csparam supply={vdd}
* the print step also caps the time step; the clock edges are breakpoints
.csparam max_step={speed > 0.5 ? 20n : 100n}

* the clocked benches' options at reltol 5e-4: at 1e-3 one run in 120 stopped with "timestep too
* small", and which one moved with the circuit, the solver and trtol (design note "Clocked
* transients stopping in the simulator", section "One set of options")
.include tran_options.spice
.options reltol=5e-4

* supplies and logic pins, 1 kohm sources
vsupply VDD 0 {vdd}
vlogic VDDD 0 {vddd}
venable enable_source 0 {vddd}
renable enable_source EN 1k
vspeed speed_source 0 {speed*vddd}
rspeed speed_source SPEED 1k

* chip clock held low for the frozen periods, then a plain pulse with 2 ns edges
vclock clock_source 0 pulse(0 {vddd} {clock_start} 2n 2n {duty*clock_period - 2n} {clock_period})
rclock clock_source CLK 1k

* Wiring of the logic pins. Without it each pin is 1 kohm into a few fF of lv gate (a 2 ps node),
* and 7 of 20 runs at tt, fast, stopped 0.6 ns into a CLK edge with "timestep too small" in the EN shifter.
cw_en EN 0 50f
cw_speed SPEED 0 50f
cw_clk CLK 0 50f

* node guesses for the clock path with EN high and CLK low: the divider's latches and loops are
* bistable, and without a guess the operating point failed in every stepping method on some samples
.nodeset v(xclk.clock_gated_bar)={vdd} v(xclk.clock)=0 v(xclk.clock_bar)={vdd}
.nodeset v(xclk.master_phase)={vdd} v(xclk.master_phase_bar)=0 v(xclk.master_late)={vdd}
.nodeset v(xclk.slave_phase)=0 v(xclk.slave_phase_bar)={vdd} v(xclk.slave_late)=0
.nodeset v(xclk.master_in)=0 v(xclk.master_out)={vdd} v(xclk.data)=0
.nodeset v(xclk.slave_in)=0 v(xclk.slave_out)={vdd}
.nodeset v(xclk.phase)={vdd} v(xclk.phase_bar)=0 v(xclk.phase_buffered)={vdd}
.nodeset v(xclk.drive_first)=0 v(xclk.delay_first)=0 v(xclk.drive_second)={vdd}
.nodeset v(xclk.delay_second)={vdd} v(xclk.late_bar)=0 v(xclk.late)={vdd}
.nodeset v(xclk.first)={vdd} v(xclk.second)=0
.nodeset v(xshift_clk.inverted)={vddd} v(xshift_clk.buffered)=0
.nodeset v(xshift_clk.latchb)={vdd} v(xshift_clk.latch)=0
.nodeset v(xshift_en.inverted)=0 v(xshift_en.buffered)={vddd}
.nodeset v(xshift_en.latchb)=0 v(xshift_en.latch)={vdd}

* level shifters, phases and bias as in martemp_open
xshift_en VDD VDDD 0 EN ENH ENHB lvlshift
xshift_speed VDD VDDD 0 SPEED FASTH FASTHB lvlshift
xshift_clk VDD VDDD 0 CLK CLKH CLKHB lvlshift
xclk VDD 0 CLKH ENH P1 P1B P2 P2B Q QB clkgen
ibias_leg VDD IBIAS {ibias}
xbias VDD 0 ENH ENHB FASTH IBIAS PB PCAS bias

xdut VDD 0 ENH ENHB PB P1 P1B P2 P2B Q QB INP INN OUT chopamp

* VB side: R1 + 1/gm(Q2), about 180 kohm
xrb servo_source INP 0 rsil w=0.5u l=13.11e-3 m=1 b=0
* VA side: 1/gm(Q1), then the matching resistor RM
xra common VA 0 rsil w=0.5u l=0.313e-3 m=1 b=0
xrm VA INN 0 rsil w=0.5u l=12.82e-3 m=1 b=0

* PG: gates of the 18 mirror units of ptat and its wire
xpg PG_DRAIN OUT VDD VDD sg13_hv_pmos w=10u l=80u ng=1 m=18
vpg PG_DRAIN 0 {vdd/2}

* PG level: one mirror unit as a diode at the leg current
ireplica REPLICA 0 {ibias}
xreplica REPLICA REPLICA VDD VDD sg13_hv_pmos w=10u l=80u ng=1 m=1

* The servo stands in for the core's loop: proportional, so it leaves no slow tail to load the
* Miller capacitor while the window is averaged. OUT then sits Vos/beta below the PG level.
bcommon common 0 v = {vcm} + {vcm_tc}*(temper - 27)
bservo servo_source 0 v = v(common) + {beta}*(v(REPLICA) - v(OUT))

* estimated wire loads
cw_out OUT 0 80f
cw_inp INP 0 30f
cw_inn INN 0 30f
cw_pb PB 0 80f
cw_pcas PCAS 0 40f
cw_ibias IBIAS 0 20f
cw_p1 P1 0 40f
cw_p1b P1B 0 40f
cw_p2 P2 0 40f
cw_p2b P2B 0 40f
cw_q Q 0 40f
cw_qb QB 0 40f
cw_enh ENH 0 60f
cw_enhb ENHB 0 60f
cw_fasth FASTH 0 30f
cw_clkh CLKH 0 20f

.control
save v(INP) v(INN) v(OUT) v(P1) v(P2)
tran $&max_step $&stop
let offset = v(INP) - v(INN)
meas tran frozen avg offset from=0 to=$&clock_start
meas tran chopped avg offset from=$&window_start to=$&stop

let half = supply/2
meas tran p1_rise when v(P1)=$&half rise=1 td=$&window_start
meas tran p1_fall when v(P1)=$&half fall=1 td=$&p1_rise
meas tran p2_rise when v(P2)=$&half rise=1 td=$&window_start
meas tran p2_fall when v(P2)=$&half fall=1 td=$&p2_rise
let window_ns = 1e9*((p1_fall - p1_rise) - (p2_fall - p2_rise))
let offset_uv = 1e6*chopped
let frozen_mv = 1e3*frozen
print offset_uv frozen_mv window_ns
.endc
.end
