martemp ptat loop stability: middlebrook voltage and current injection between amplifier output and mirror gate, chopper frozen
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 speed=1
.include dc_fixture.spice

vdd VDD 0 {vdd}
vtrack TRACK 0 {vdd}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PGA PG VOUT martemp_analog

* loop break: vsense carries the current into the amplifier output, vinj the current into the mirror
* gates; one ac run injects vinj's voltage, the other iinj's current
vsense BREAK PGA dc 0
vinj PG BREAK dc 0 ac 1
iinj 0 BREAK dc 0 ac 0
xadc VDD 0 VOUT TRACK adc_load

.control
set t = $temp
alterparam tg = $t
reset
set temp = $t

* held-phase transient from the node guesses, as in terr
save v(vout) v(xdut.vb) v(xdut.vam) v(pga) v(pg) vsense#branch vinj#branch
let hold = const.hold
let end1 = hold
let rise = hold + 1u
let end2 = 2 * hold + 1u
let before1 = end1 - hold / 5
let before2 = end2 - hold / 5
alter vph pwl = [ 0 1 $&end1 1 $&rise 0 $&end2 0 ]
tran 1u $&end2 0 10u uic
let dvb = v(xdut.vb) - v(xdut.vam)
let points = length(time)
let at1 = points * mean(time le end1 + 1n) - 1
let at2 = points - 1
let early1 = points * mean(time le before1) - 1
let early2 = points * mean(time le before2) - 1
let balance_uv = 1e6 * (dvb[at1] + dvb[at2]) / 2
let drift_p1 = 1e6 * abs(v(vout)[at1] - v(vout)[early1])
let drift_p2 = 1e6 * abs(v(vout)[at2] - v(vout)[early2])
let drift_uv = drift_p1 gt drift_p2 ? drift_p1 : drift_p2
let vout_p1 = v(vout)[at1]
print balance_uv drift_uv
set tran_plot = $curplot

* The ac analysis needs ngspice's own operating point, which the transient cannot hand over.
* After "tran uic", ngspice's transient op restarts from the same initial conditions, so with
* Newton off it repeats phase 1 of the transient above. Its VOUT is checked against that state.
* Its steps are capped at 1 us, since with 10 us steps the low-power op ran into nan. The ac
* analysis repeats the same transient op, so it is made at the checked state.
alter vph pwl = [ 0 1 1 1 ]
optran 0 0 0 1u $&hold 0
op
let op_shift_uv = 1e6 * abs(v(vout) - {$tran_plot}.vout_p1)
print op_shift_uv

let balance_uv = {$tran_plot}.balance_uv
let drift_uv = {$tran_plot}.drift_uv

* the state checks of terr, and the ac analysis's own state at phase 1 of the transient
if abs(balance_uv) > 20
  echo "error: the held phases are off the loop's equilibrium, mean VB - VAM is $&balance_uv uV"
else
  if drift_uv > 5
    echo "error: the held phases have not settled, VOUT moves by $&drift_uv uV"
  else
    if op_shift_uv > 10
      echo "error: the ac analysis is not at the settled state, its VOUT is $&op_shift_uv uV away"
    else
      ac dec 20 1 100meg
      let tv = -v(pga) / v(pg)
      set voltage_plot = $curplot
      alter vinj acmag = 0
      alter iinj acmag = 1
      ac dec 20 1 100meg
      let ti = -i(vsense) / i(vinj)

      * the two ratios combined give the loop gain whatever the impedances on either side of the
      * break; the voltage ratio alone overstates the margin here, because near the crossover the
      * amplifier's output impedance is about half that of the mirror gates it drives
      let tv = {$voltage_plot}.tv
      let loop = (tv * ti - 1) / (tv + ti + 2)
      let gain_db = db(loop)
      let phase_deg = 180 / pi * cph(loop)
      * "gt", not ">": in a let command ngspice reads "> 0" as output sent to a file named 0
      let dc_sign = real(loop[0]) gt 0 ? 1 : -1
      meas ac f_cross when gain_db = 0 fall = 1
      meas ac phase_cross find phase_deg at = f_cross
      meas ac gain_low find gain_db at = 1
      let pm_deg = dc_sign gt 0 ? 180 + phase_cross : -180
      print dc_sign gain_low f_cross pm_deg
    end
  end
end
.endc
.end
