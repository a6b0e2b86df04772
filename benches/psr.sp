martemp supply shift: dc at 3.0 V and 3.6 V, chopper held in each phase and averaged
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

* this deck has no .noise
.options klu

vdd VDD 0 {supply}
vtrack TRACK 0 {supply}
xdut VDD 0 ENH ENHB FASTH FASTHB P1 P1B P2 P2B Q QB VOUT PG PG VOUT martemp_analog
xadc VDD 0 VOUT TRACK adc_load

.control
* Both phases at 3.0 V, then both at 3.6 V, each supply in its own held-phase transient from the
* node guesses for that supply, checked as in terr
set t = $temp
set level = low
foreach supply 3.0 3.6
  alterparam tg = $t
  alterparam supply = $supply
  reset
  set temp = $t

  let hold = const.hold
  let end1 = hold
  let rise = hold + 1u
  let end2 = 2 * hold + 1u
  let before1 = end1 - hold / 5
  let before2 = end2 - hold / 5
  alter vph pwl = [ 0 1 $&end1 1 $&rise 0 $&end2 0 ]
  save v(vout) v(xdut.vb) v(xdut.vam)
  tran 1u $&end2 0 10u uic

  let dvb = v(xdut.vb) - v(xdut.vam)
  let points = length(time)
  let at1 = points * mean(time le end1 + 1n) - 1
  let at2 = points - 1
  let early1 = points * mean(time le before1) - 1
  let early2 = points * mean(time le before2) - 1
  let vout_avg = (v(vout)[at1] + v(vout)[at2]) / 2
  let balance_uv = 1e6 * (dvb[at1] + dvb[at2]) / 2
  let drift_p1 = 1e6 * abs(v(vout)[at1] - v(vout)[early1])
  let drift_p2 = 1e6 * abs(v(vout)[at2] - v(vout)[early2])
  let drift_uv = drift_p1 gt drift_p2 ? drift_p1 : drift_p2
  print balance_uv drift_uv
  set plot_{$level} = $curplot
  set level = high
end

let shift_c = ({$plot_high}.vout_avg - {$plot_low}.vout_avg) / 5m
let balance_low = abs({$plot_low}.balance_uv)
let balance_high = abs({$plot_high}.balance_uv)
let drift_low = {$plot_low}.drift_uv
let drift_high = {$plot_high}.drift_uv
* "gt", not ">": in a let command ngspice reads "> name" as output sent to a file
let balance_uv = balance_high gt balance_low ? balance_high : balance_low
let drift_uv = drift_high gt drift_low ? drift_high : drift_low
if balance_uv > 20
  echo "error: a supply's held phases are off the loop's equilibrium, mean VB - VAM reaches $&balance_uv uV"
else
  if drift_uv > 5
    echo "error: a supply's held phases have not settled, VOUT moves by $&drift_uv uV"
  else
    print shift_c
  end
end
.endc
.end
