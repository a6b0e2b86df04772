chopamp input offset alone, phases and bias from the bench, chopper frozen and running
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/chopamp.spice

.param vdd=3.3 speed=1
.param period={speed > 0.5 ? 1u : 8u}
.param half={period/2}

* corner values: signoff gives the corner only through its supply, 3.0 V (ss_cold), 3.3 V (tt)
* and 3.6 V (ff_hot)
.func pick(typical, slow, fast) {vdd < 3.15 ? slow : (vdd > 3.45 ? fast : typical)}

* VA and VB of the core at 27 C with K1 = 81, falling like a VBE
.param vcm=0.597 vcm_tc=-1.65m
* servo gain from OUT to the INP source
.param beta=0.3

* Phases as clkgen drives them in martemp's chopofs on the nominal circuit (design note "Drawn loop
* amplifier", section "Offset bench of the amplifier alone"): 50 % times in a period that starts as
* P1 rises, and ramps that give clkgen's 10-90 % edges at the pins through the 1 kohm sources.
.param p1_rise={pick(0.244n, 0.285n, 0.234n)} p1_fall={pick(0.249n, 0.271n, 0.252n)}
.param p1b_rise={pick(0.244n, 0.305n, 0.214n)} p1b_fall={pick(0.404n, 0.396n, 0.453n)}
.param p2_rise={pick(0.215n, 0.261n, 0.196n)} p2_fall={pick(0.234n, 0.259n, 0.236n)}
.param p2b_rise={pick(0.233n, 0.294n, 0.206n)} p2b_fall={pick(0.290n, 0.298n, 0.309n)}
.param q_rise={pick(0.247n, 0.288n, 0.237n)} q_fall={pick(0.277n, 0.295n, 0.283n)}
.param qb_rise={pick(0.376n, 0.405n, 0.383n)} qb_fall={pick(0.412n, 0.382n, 0.468n)}
.param p1_up=0 p1_down={half - pick(15.194n, 17.234n, 13.461n)}
.param p1b_down={pick(-0.167n, -0.191n, -0.153n)} p1b_up={p1_down + pick(-0.177n, -0.198n, -0.168n)}
.param q_up={pick(0.354n, 0.328n, 0.387n)} q_down={half + pick(0.416n, 0.412n, 0.478n)}
.param qb_down={pick(0.174n, 0.122n, 0.221n)} qb_up={half + pick(0.212n, 0.187n, 0.281n)}
.param p2_up={half + pick(0.436n, 0.446n, 0.486n)} p2_down={period - pick(15.169n, 17.212n, 13.434n)}
.param p2b_down={half + pick(0.287n, 0.274n, 0.349n)} p2b_up={period - pick(15.335n, 17.397n, 13.592n)}
* delay of the 50 % point behind the ramp, about the source resistance times the pin load
.param lag=60p

* the run starts in the middle of a P1 phase with the output held at the middle of its ripple
.param shift={p1_down/2}
* after 28 and 12 periods the window mean lies within 1 % of the start error from its final value
.param settle={speed > 0.5 ? 28 : 12}
.param measured=4
.param window_start={settle*period}
.param stop={window_start + measured*period}
.csparam window_start={window_start}
.csparam middle={window_start + measured*period/2}
.csparam stop={stop}
.csparam beta={beta}
.csparam max_step={speed > 0.5 ? 20n : 100n}

* starting state, set from the held phase before the transient
.param out_start=0 inp_start=0 no_start=0
.ic v(OUT)={out_start} v(INP)={inp_start} v(xdut.no)={no_start}

vsupply VDD 0 {vdd}

* enables at the rails through 1 kohm, as lvlshift leaves them
venh enable_source 0 {vdd}
renh enable_source ENH 1k
venhb enable_bar_source 0 0
renhb enable_bar_source ENHB 1k

* phases, each through 1 kohm; P1, P2B and Q start high, P1B, P2 and QB low
vp1 p1_source 0 pulse({vdd} 0 {p1_down - shift - p1_fall/2 - lag} {p1_fall} {p1_rise} {period + p1_up - p1_down - (p1_rise + p1_fall)/2} {period})
vp1b p1b_source 0 pulse(0 {vdd} {p1b_up - shift - p1b_rise/2 - lag} {p1b_rise} {p1b_fall} {period + p1b_down - p1b_up - (p1b_rise + p1b_fall)/2} {period})
vp2 p2_source 0 pulse(0 {vdd} {p2_up - shift - p2_rise/2 - lag} {p2_rise} {p2_fall} {p2_down - p2_up - (p2_rise + p2_fall)/2} {period})
vp2b p2b_source 0 pulse({vdd} 0 {p2b_down - shift - p2b_fall/2 - lag} {p2b_fall} {p2b_rise} {p2b_up - p2b_down - (p2b_rise + p2b_fall)/2} {period})
vq q_source 0 pulse({vdd} 0 {q_down - shift - q_fall/2 - lag} {q_fall} {q_rise} {period + q_up - q_down - (q_rise + q_fall)/2} {period})
vqb qb_source 0 pulse(0 {vdd} {qb_up - shift - qb_rise/2 - lag} {qb_rise} {qb_fall} {period + qb_down - qb_up - (qb_rise + qb_fall)/2} {period})
rp1 p1_source P1 1k
rp1b p1b_source P1B 1k
rp2 p2_source P2 1k
rp2b p2b_source P2B 1k
rq q_source Q 1k
rqb qb_source QB 1k

* PB as bias makes it: the current that bias sinks from PB into its diode, one 2u/4u unit in fast
* mode and eight in low power, the other seven through bias's switch
.param pb_fast={pick(760.6n, 758.1n, 763.2n)} pb_low={pick(762.3n, 759.4n, 766.7n)}
.param pb_current={speed > 0.5 ? pb_fast : pb_low}
ipb PB 0 {pb_current}
xpb PB PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
xpbx PB_EXTRA PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=7
xpbsw PB_EXTRA FASTH PB VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
vfast fast_source 0 {speed > 0.5 ? vdd : 0}
rfast fast_source FASTH 1k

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
ireplica REPLICA 0 0.75u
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
cw_p1 P1 0 40f
cw_p1b P1B 0 40f
cw_p2 P2 0 40f
cw_p2b P2B 0 40f
cw_q Q 0 40f
cw_qb QB 0 40f
cw_enh ENH 0 60f
cw_enhb ENHB 0 60f

.control
op
let held = v(INP) - v(INN)
let frozen_mv = 1e3*held
print frozen_mv

* the chopped state has INP at INN and OUT a held offset over beta away; NO barely moves
let out_start = v(OUT) + held/beta
let inp_start = v(INN)
let no_start = v(xdut.no)
alterparam out_start = $&out_start
alterparam inp_start = $&inp_start
alterparam no_start = $&no_start
reset

save v(INP) v(INN) v(OUT)
tran $&max_step $&stop
let offset = v(INP) - v(INN)
meas tran chopped avg offset from=$&window_start to=$&stop
meas tran first_half avg offset from=$&window_start to=$&middle
meas tran second_half avg offset from=$&middle to=$&stop
let offset_uv = 1e6*chopped
let drift_uv = 1e6*(second_half - first_half)
if abs(drift_uv) < 5
  print offset_uv drift_uv
else
  echo "window halves differ by more than 5 uV: not settled, no offset printed"
  print drift_uv
end
.endc
.end
