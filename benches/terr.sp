martemp temperature error: dc at the run's temperature, chopper held in each phase and averaged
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

* klu cuts the factor time of the 729-unit array by a third; this deck has no .noise
.options klu

vdd VDD 0 {vdd}
vtrack TRACK 0 {vdd}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

.control
* Each phase is held in turn in one transient started from the node guesses, and the state at the
* end of each hold is taken. Newton's answers are not used: where the direct solution fails,
* ngspice's own fallbacks left a state 0.15 C from the settled transient with the loop still
* balanced (design note "Operating points of the dc benches").
set t = $temp
alterparam tg = $t
reset
set temp = $t

let hold = const.hold
let edge = 1u
let end1 = hold
let rise = hold + edge
let end2 = 2 * hold + edge
let before1 = end1 - hold / 5
let before2 = end2 - hold / 5
alter vph pwl = [ 0 1 $&end1 1 $&rise 0 $&end2 0 ]
save v(vout) v(xdut.vptat) v(xdut.vb) v(xdut.vam) v(xdut.xptat.q2)
tran 1u $&end2 0 10u uic

* state at the last time point of each hold; meas would round it to seven digits
let dvb = v(xdut.vb) - v(xdut.vam)
let core_gain = v(xdut.vptat) / (v(xdut.vb) - v(xdut.xptat.q2))
let points = length(time)
let at1 = points * mean(time le end1 + edge / 1000) - 1
let at2 = points - 1
let early1 = points * mean(time le before1) - 1
let early2 = points * mean(time le before2) - 1
let vout_p1 = v(vout)[at1]
let vout_p2 = v(vout)[at2]
let dvb_p1 = dvb[at1]
let dvb_p2 = dvb[at2]
let gain_p1 = core_gain[at1]
let gain_p2 = core_gain[at2]
let drift_p1 = 1e6 * abs(vout_p1 - v(vout)[early1])
let drift_p2 = 1e6 * abs(vout_p2 - v(vout)[early2])

let vout_avg = (vout_p1 + vout_p2) / 2
let err_held = vout_avg / 5m - ($t + 273.15)

* The held phases leave out the residual that chopping leaves. Each sample adds the chop_offset
* limit (60 uV at the amplifier's input) through the loop gain from VB - VAM to VPTAT, in the
* direction that makes its error larger.
let residual_c = 60u * (gain_p1 + gain_p2) / 2 / 5m
let err_c = err_held >= 0 ? err_held + residual_c : err_held - residual_c

* The frozen offset cancels in the mean of VB - VAM over the two phases, so a mean beyond 20 uV
* is a state off the loop's equilibrium. A state whose output still moves over the last fifth of
* its hold has not settled.
let balance_uv = 1e6 * (dvb_p1 + dvb_p2) / 2
let drift_uv = drift_p1 gt drift_p2 ? drift_p1 : drift_p2
print balance_uv drift_uv
if abs(balance_uv) > 20
  echo "error: the held phases are off the loop's equilibrium, mean VB - VAM is $&balance_uv uV"
else
  if drift_uv > 5
    echo "error: the held phases have not settled, VOUT moves by $&drift_uv uV"
  else
    print err_held residual_c err_c
  end
end
.endc
.end
