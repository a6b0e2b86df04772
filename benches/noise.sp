martemp output noise estimate: .noise with the chopper frozen, 1 Hz to 1 kHz
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../spice/cells.spice
.include ../spice/martemp.spice
.include adc_load.spice

.param vdd=3.3 speed=0
.include dc_fixture.spice

vdd VDD 0 {vdd} ac 1
vtrack TRACK 0 {vdd}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

* ngspice sees the frozen chopper only, so the amplifier's flicker noise appears times the core gain
* and the figure is an upper estimate of the chopped sensor's noise
.control
set t = $temp
alterparam tg = $t
reset
set temp = $t

* held-phase transient from the node guesses, as in terr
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

* The noise analysis needs ngspice's own operating point, which the transient cannot hand over.
* After "tran uic", ngspice's transient op restarts from the same initial conditions, so with
* Newton off it repeats phase 1 of the transient above. Its VOUT is checked against that state.
* Its steps are capped at 1 us, since with 10 us steps the low-power op ran into nan. The noise
* analysis repeats the same transient op, so it is made at the checked state.
alter vph pwl = [ 0 1 1 1 ]
optran 0 0 0 1u $&hold 0
op
let op_shift_uv = 1e6 * abs(v(vout) - {$tran_plot}.vout_p1)
print op_shift_uv

let balance_uv = {$tran_plot}.balance_uv
let drift_uv = {$tran_plot}.drift_uv

* the state checks of terr, and the noise analysis's own state at phase 1 of the transient
if abs(balance_uv) > 20
  echo "error: the held phases are off the loop's equilibrium, mean VB - VAM is $&balance_uv uV"
else
  if drift_uv > 5
    echo "error: the held phases have not settled, VOUT moves by $&drift_uv uV"
  else
    if op_shift_uv > 10
      echo "error: the noise analysis is not at the settled state, its VOUT is $&op_shift_uv uV away"
    else
      noise v(vout) vdd dec 20 1 1k
      setplot noise2
      let vn_rms = onoise_total
      let tn_c_rms = vn_rms / 5m
      print vn_rms tn_c_rms
    end
  end
end
.endc
.end
